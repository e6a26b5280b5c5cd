#!/usr/bin/env python3
"""Recovery after a stimulation pulse, at the code that the trim search finds."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import (TRIM_VDD, Bench, MonotonicityError, Ngspice, SimulationError,  # noqa: E402
                  command_context, hint_lines, present_hints, read_hints, search, state_lines)
from merge_fingers import value  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "recovery.sp"

# VOFF of the bench electrode, by which the pad sits below REF at DC
ELECTRODE_OFFSET = 0.05
FIGURES = ["residual_uv", "excursion_mv", "prepulse_drift_uv", "record_step_mv", "reset_gap_mv"]
WAVES = ["v(xafe.outp)", "v(xafe.xpre.x)", "v(xafe.xpre.top)", "v(pad)", "v(ref)", "v(rst)", "v(ser)"]
COSIM_FAILURE = re.compile(r"can not be reused|mismatched XSPICE/co-simulator")
CONTROL = re.compile(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*")
INCLUDE = re.compile(r"(?im)^\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$")
TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")

# devices whose mismatch draw must be the same in both settings of the deck
# devices of blocks that stay schematic, so that their names survive extraction
WITNESSES = ["n.xafe.xbias.xbp1.nsg13_hv_pmos", "n.xafe.xesd.xmn.nsg13_hv_nmos", "n.xafe.xbuf.xmf.nsg13_lv_pmos"]


def split_deck(text):
    """Title, circuit and control block of the recovery deck."""
    title, _, rest = text.partition("\n")
    blocks = CONTROL.findall(rest)
    if len(blocks) != 1:
        raise ValueError(f"the recovery deck needs one .control block, it has {len(blocks)}")
    circuit = CONTROL.sub("", rest)
    circuit = re.sub(r"(?im)^\.end\s*$", "", circuit)
    commands = [line.strip() for line in blocks[0].splitlines()[1:-1]]
    commands = [line for line in commands if line and not line.startswith("*")]
    return title, circuit, commands


def inline(text, root=ROOT):
    """The project's include files written out, with $ROOT replaced, because ngspice reads no $ROOT."""
    def expand(match):
        path = root / match.group(1)
        if not path.is_file():
            raise ValueError(f"include {match.group(1)} is not in the project")
        return inline(path.read_text(), root)
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), text)
    return INCLUDE.sub(expand, text)


def channel_hints(hints):
    """The afe's hints, renamed from the fixture's instance XDUT to this deck's XAFE."""
    return {name.replace("v(xdut.", "v(xafe.", 1): value for name, value in hints.items()}


def build(header, netlist, code, vsup, hints, text):
    title, circuit, commands = split_deck(text)
    lines = [title, f".include {header}", f".include {netlist}", inline(circuit)]
    lines += state_lines(code, vsup, boost=False)
    lines += hint_lines(sorted(hints), hints)
    return "\n".join(lines + [".end", ""]), commands


def divide_step(commands, divisor):
    """The commands with the transient's print step and largest step divided by divisor."""
    if divisor < 1:
        raise ValueError(f"a step divisor of {divisor} does not refine the time grid")
    found = [index for index, line in enumerate(commands) if TRAN.match(line)]
    if len(found) != 1:
        raise ValueError(f"the recovery deck needs one 'tran tstep tstop tstart tmax' line, it has {len(found)}")
    step, stop, start, largest = TRAN.match(commands[found[0]]).groups()
    line = f"tran {value(step) / divisor:.6g} {stop} {start} {value(largest) / divisor:.6g}"
    return commands[:found[0]] + [line] + commands[found[0] + 1:]


def cpu_seconds(pid):
    """User and system CPU time of a running process."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def witness(spice):
    commands = [f'print @{name}[delvto]' for name in WITNESSES]
    values = {}
    for line in spice.run(commands):
        match = re.match(r"^@(\S+)\[delvto\] = (\S+)$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if len(values) != len(WITNESSES):
        raise SimulationError(f"threshold shifts of {len(WITNESSES)} devices expected, {len(values)} read")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-divisor", type=int, default=1,
                        help="divide the transient's time step by this, for a reference run")
    args = parser.parse_args()
    env, vdd, temp, workdir, log = command_context("recovery")
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    spice = None
    try:
        hints = channel_hints(present_hints(read_hints(vdd=vdd), env["SIGNOFF_NETLIST"], log))
        text, commands = build(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], 10, TRIM_VDD, hints, DECK.read_text())
        if args.step_divisor != 1:
            commands = divide_step(commands, args.step_divisor)
            log(f"time step divided by {args.step_divisor}: {next(line for line in commands if TRAN.match(line))}")
        deck = workdir / "recovery.sp"
        deck.write_text(text)
        spice = Ngspice(deck, workdir)
        bench = Bench(spice, hints, log, output="xafe.outp")

        # trim search at 27 C and 1.2 V
        code = search(bench, log)
        searched = witness(spice)
        log(f"code {code}, loading and search took {cpu_seconds(spice.process.pid):.0f} s of CPU")

        # operating point of INIT at the corner, without the sequencer
        # Icarus runs once in an ngspice run, so the transient's own operating point must be
        # the first analysis of the channel, and it starts from this one.
        init = ["alterparam reset_level=1", f"alterparam pad_offset={-ELECTRODE_OFFSET:g}"]
        for start in (bench.solution, bench.start):
            spice.run(init + bench.state_commands(code, vdd, 1, "from") + bench.state_commands(code, vdd, 1, "to")
                      + bench.hint_commands(start) + bench.reset_commands(temp))
            solution = bench.operating_point()
            if solution is not None:
                break
        else:
            raise SimulationError(f"no DC operating point in INIT at code {code}, {vdd:g} V and {temp:g} C")

        # whole channel at the corner, from its DC solution with RST_N low
        spice.run(["alterparam trimming=0", "alterparam reset_level=0", "alterparam pad_offset=0",
                   f"alterparam electrode_level={solution['v(ref)']:.9g}"]
                  + bench.state_commands(code, vdd, 0, "from") + bench.state_commands(code, vdd, 0, "to")
                  + bench.hint_commands(solution) + bench.reset_commands(temp))
        if witness(spice) != searched:
            raise SimulationError("the mismatch draw changed between the search and the transient")
        started = cpu_seconds(spice.process.pid)

        # transient and its measures
        lines = spice.run(commands)
        if any("Transient op" in line for line in lines):
            raise SimulationError("the transient lost its operating point")
        if any(COSIM_FAILURE.search(line) for line in lines):
            raise SimulationError("the sequencer did not run in Icarus")
        spice.run([f"wrdata {workdir / 'recovery_waves.txt'} {' '.join(WAVES)}"])
        figures = spice.figures(lines)
        missing = [name for name in FIGURES if name not in figures or not math.isfinite(figures[name])]
        if missing:
            raise SimulationError(f"no value for {', '.join(missing)}")
        log(f"transient took {cpu_seconds(spice.process.pid) - started:.0f} s of CPU")
    except (OSError, SimulationError, MonotonicityError, ValueError) as error:
        log(f"failed: {error}")
        return 1
    finally:
        if spice:
            spice.close()

    print(f"code = {code}", flush=True)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
