#!/usr/bin/env python3
"""Production trim of the high-pass corner."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from hpcorner import ResponseError, highpass_corner, read_response  # noqa: E402
from nodeset import block_paths, follow_supply, hint_value, netlist_nets  # noqa: E402

BITS = 5
NOMINAL_CODE = 10
TARGET_HZ = 100.0
MIDBAND_HZ = 1e3
TRIM_VDD = 1.2
TRIM_TEMP = 27.0


def first_order_ratio(corner_hz, low_hz=TARGET_HZ, midband_hz=MIDBAND_HZ):
    """|H(low)| / |H(midband)| of s / (s + wc)."""
    def gain(freq):
        return freq / math.hypot(freq, corner_hz)
    return gain(low_hz) / gain(midband_hz)


# 0.7106 at a 100 Hz corner
TARGET_RATIO = first_order_ratio(TARGET_HZ)


class TrimRangeError(ValueError):
    """The target lies outside the ratios that the codes reach."""

    def __init__(self, message, code):
        super().__init__(message)
        self.code = code


class MonotonicityError(ValueError):
    """The ratio does not fall as the code rises."""


def search_code(ratio, target=TARGET_RATIO, bits=BITS, log=None):
    """Return the largest code whose ratio |H(100 Hz)| / |H(1 kHz)| is at or above target.

    A higher code gives a higher corner and so a lower ratio, which keeps the returned code the
    one whose corner is just below 100 Hz. ratio(code) is called once per code at most, seven
    times in all. The search needs the ratio to fall with the code, and a ratio that does not
    fall from code 0 to the top code raises MonotonicityError. A fault between the ends (a
    non-monotonic divider) is not detected. A target beyond either end raises TrimRangeError,
    whose code is the end that comes closest.
    """
    top = (1 << bits) - 1
    seen = {}

    def measure(code):
        if code not in seen:
            seen[code] = float(ratio(code))
            if not math.isfinite(seen[code]) or seen[code] <= 0:
                raise ValueError(f"ratio at code {code} is {seen[code]}")
            if log:
                log(f"code {code:2d}: ratio {seen[code]:.4f}")
        return seen[code]

    # check the ends first
    lowest, highest = measure(0), measure(top)
    if not lowest > highest:
        raise MonotonicityError(f"ratio does not fall with code: {lowest:.4f} at 0, {highest:.4f} at {top}")
    if lowest < target:
        raise TrimRangeError(f"corner is above target even at code 0 (ratio {lowest:.4f} < {target:.4f})", 0)
    if highest >= target:
        raise TrimRangeError(f"corner is below target even at code {top} (ratio {highest:.4f} >= {target:.4f})", top)

    # set bits from the MSB down
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if measure(trial) >= target:
            code = trial
    return code


class SimulationError(RuntimeError):
    """ngspice failed or reported an error."""


class Ngspice:
    """An interactive ngspice run, so that one mismatch draw serves the whole search."""

    FAILURE = re.compile(r"\berror\b|aborted|timestep too small", re.I)
    FIGURE = re.compile(r"^(\w+) = (\S+)$")

    def __init__(self, deck, workdir, transcript="trim_ngspice.log"):
        self.count = 0
        self.transcript = open(Path(workdir) / transcript, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=workdir, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.run([])

    def run(self, commands):
        self.count += 1
        marker = f"__trim_done_{self.count}__"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in commands) + f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError("ngspice exited") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError("ngspice exited:\n" + "\n".join(lines[-20:]))
            self.transcript.write(line)
            line = line.strip()
            if line == marker:
                break
            lines.append(line)
        failures = [line for line in lines if self.FAILURE.search(line)]
        if failures:
            raise SimulationError("; ".join(failures[:5]))
        return lines

    def figures(self, lines):
        values = {}
        for line in lines:
            match = self.FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
        return values

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.transcript.close()


ROOT = Path(__file__).resolve().parents[1]
HINTS = ROOT / "benches" / "afe_nodeset.inc"
HINT = re.compile(r"(v\([^)\s]+\))=(\S+)")
CONDITION = re.compile(r"\(\s*vdd\s*([<>])\s*([-+0-9.eE]+)\s*\)")

# FAST boost swept off in this many steps
BOOST_STEPS = 20

# The boost and its sweep run with 1 TOhm from every node to ground, because at ss_cold the
# reference filter's node of some TOhm leaves Newton's method too ill-conditioned to follow the
# sweep. Their last point is only a start, and the operating point is found again as the shunt
# is stepped back up to the deck's own.
CONTINUATION_SHUNT = 1e12
RELEASE_SHUNTS = (1e13, 1e14, 3e14)
RELEASE_ITERATIONS = 1000


def read_hints(path=HINTS, vdd=TRIM_VDD):
    """The .nodeset values of a hint file, by node, from the block whose supply condition holds.

    The file may hold one set for every corner, as 'make nodeset' writes it, or one block per
    corner under .if, .elseif and .else with conditions of the form (vdd < 1.14) or (vdd > 1.26).
    """
    hints, stack = {}, []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split(None, 1)
        keyword = words[0].lower() if words else ""
        if keyword in (".if", ".elseif"):
            match = CONDITION.fullmatch(words[1].strip() if len(words) > 1 else "")
            if not match:
                raise ValueError(f"{path}:{number}: cannot read the condition of {line.strip()!r}")
            holds = vdd < float(match[2]) if match[1] == "<" else vdd > float(match[2])
            if keyword == ".if":
                stack.append([holds, holds])
            elif not stack:
                raise ValueError(f"{path}:{number}: .elseif without .if")
            else:
                stack[-1] = [holds and not stack[-1][1], stack[-1][1] or holds]
        elif keyword == ".else":
            if not stack:
                raise ValueError(f"{path}:{number}: .else without .if")
            stack[-1] = [not stack[-1][1], True]
        elif keyword == ".endif":
            if not stack:
                raise ValueError(f"{path}:{number}: .endif without .if")
            stack.pop()
        elif keyword == ".nodeset" and all(active for active, _ in stack):
            for name, value in HINT.findall(line):
                hints[name] = hint_value(value, vdd)
    if stack:
        raise ValueError(f"{path}: .if without .endif")
    if not hints:
        raise ValueError(f"{path}: no .nodeset values")
    return hints


def hints_in_netlist(hints, texts, paths, log=None):
    """The hints whose node exists: a net of the cell that its instance path names in paths.

    A hint on a net that a change removed stops ngspice with a .nodeset syntax error, so it is
    dropped here. Top-level nodes and paths that paths does not name are kept.
    """
    nets = {}
    for text in texts:
        nets.update(netlist_nets(text))
    kept = {}
    for name, value in hints.items():
        inner = name[2:-1]
        instance, _, net = inner.rpartition(".")
        cell = paths.get(instance)
        if cell is None or net in nets.get(cell, {net}):
            kept[name] = value
    dropped = sorted(set(hints) - set(kept))
    if dropped and log:
        log(f"{len(dropped)} hints name nets that the netlist does not have, {dropped[0]} first; left out")
    return kept


def present_hints(hints, netlist, log=None):
    """The committed hints whose nets the simulated netlist and the composite cells still have."""
    texts = [Path(netlist).read_text()] + [(ROOT / "cells" / f"{cell}.sp").read_text() for cell in ("preamp", "afe")]
    return hints_in_netlist(hints, texts, block_paths(), log)


def bits(code):
    if not 0 <= code < 1 << BITS:
        raise ValueError(f"code {code} is outside 0 to {(1 << BITS) - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


FAST_SOURCE = "EFAST fast 0 vol='({fast_from}+({fast_to}-{fast_from})*v(move))*v(vdd)'"


def state_lines(code, vsup, boost=True):
    """Supply, trim bits and FAST of the bench, each moved from its _from to its _to value by VMOVE.

    The bits and FAST are logic levels that follow the supply, as the fixtures give them. Without
    boost the deck drives FAST itself, and only its parameters are given.
    """
    lines = [f".param vsup_from={vsup:g} vsup_to={vsup:g} fast_from=0 fast_to=0"]
    lines += [f".param bit{bit}_from={level} bit{bit}_to={level}" for bit, level in enumerate(bits(code))]
    lines += ["VMOVE move 0 DC 0",
              "ESUP vsup 0 vol='{vsup_from}+({vsup_to}-{vsup_from})*v(move)'",
              "RSUP vsup vdd 1"]
    lines += [f"ET{bit} t{bit} 0 vol='({{bit{bit}_from}}+({{bit{bit}_to}}-{{bit{bit}_from}})*v(move))*v(vdd)'"
              for bit in range(BITS)]
    if boost:
        lines += [FAST_SOURCE]
    return lines


def hint_lines(names, hints):
    """.nodeset lines whose values are parameters, so that alterparam and reset can move them."""
    lines = [f".param hint{index}={hints[name]:.9g}" for index, name in enumerate(names)]
    lines += [f".nodeset {name}={{hint{index}}}" for index, name in enumerate(names)]
    return lines


DECK = """\
High-pass trim bench
.include {header}
.include {netlist}
.include {root}/cells/preamp.sp
.include {root}/cells/afe.sp

{state}
IBIAS 0 ibias DC 1u
VIOVDD iovdd 0 DC 3.3

* pad source returned to REF
VSIG src ref DC 0 AC 1
RSIG src pad 50

* recording: SER and RST_B at VDD, RST and SER_B at VSS, SEL at VDD
XDUT pad guard out ref ibias vdd 0 0 vdd fast vdd t0 t1 t2 t3 t4 vdd 0 afe
.include {root}/benches/pad_cell.inc
XBUS out 0 cap_cmim w=44.7u l=44.7u

{hints}
.end
"""


def trim_deck(header, netlist, names, hints):
    return DECK.format(header=header, netlist=netlist, root=ROOT, state="\n".join(state_lines(NOMINAL_CODE, TRIM_VDD)),
                       hints="\n".join(hint_lines(names, hints)))


class Bench:
    """A circuit in one ngspice run, whose operating point follows the trim code, supply and temperature.

    Newton's method finds the picoamp nodes only from a close start, and the .nodeset values are
    parameters for that reason. Each operating point is first found with the FAST boost on, where
    the trim divider runs a hundred times faster, and the boost is then swept off by a DC sweep of
    VMOVE, whose last point is the start for the operating point without it. Everything stays in
    one run, so a mismatch sample is kept.
    """

    def __init__(self, spice, hints, log, output="xdut.outp"):
        self.spice = spice
        self.log = log
        self.output = output
        self.names = sorted(hints)
        self.start = dict(hints)
        self.solution = None
        self.state = None
        self.preferred = None

    def state_commands(self, code, vsup, fast, side):
        commands = [f"alterparam bit{bit}_{side}={level}" for bit, level in enumerate(bits(code))]
        return commands + [f"alterparam vsup_{side}={vsup:g}", f"alterparam fast_{side}={fast:g}"]

    def hint_commands(self, values):
        missing = [name for name in self.names if name not in values]
        if missing:
            raise SimulationError(f"no value for {len(missing)} hinted nodes, {missing[0]} first")
        return [f"alterparam hint{index}={values[name]:.9g}" for index, name in enumerate(self.names)]

    def reset_commands(self, temp):
        # reset restores the deck's own options, the configured shunt among them
        return ["reset", f"option temp={temp:g}"]

    def _voltages(self, lines):
        values = {}
        for line in lines:
            match = re.match(r"^(v\(\S+\)) = (\S+)$", line)
            if match:
                values[match.group(1)] = float(match.group(2))
        return values

    def operating_point(self):
        """Node voltages of a converged operating point, or None."""
        try:
            lines = self.spice.run(["op"])
        except SimulationError:
            return None
        if any("Transient op" in line for line in lines):
            return None
        values = self._voltages(self.spice.run(["print " + " ".join(self.names)]))
        if len(values) != len(self.names) or not all(map(math.isfinite, values.values())):
            return None
        return values

    def _last_point(self):
        commands = ["let last = length(v(move)) - 1"]
        for index, name in enumerate(self.names):
            commands += [f"let hint_value = {name}[last]", f'echo "{name} = $&hint_value"']
        return self._voltages(self.spice.run(commands))

    def _shunted(self, code, vsup, temp, start):
        return self._boosted(code, vsup, temp, start, CONTINUATION_SHUNT)

    def _direct(self, code, vsup, temp, start, options=()):
        self.spice.run(self.state_commands(code, vsup, 0, "from") + self.state_commands(code, vsup, 0, "to")
                       + self.hint_commands(start) + self.reset_commands(temp) + list(options))
        return self.operating_point()

    def _boosted(self, code, vsup, temp, start, shunt=None):
        # operating point with the boost on
        shunted = [f"option rshunt={shunt:g}"] if shunt else []
        self.spice.run(self.state_commands(code, vsup, 1, "from") + self.state_commands(code, vsup, 1, "to")
                       + self.hint_commands(start) + self.reset_commands(temp) + shunted)
        boosted = self.operating_point()
        if boosted is None:
            return None

        # sweep the boost off from there
        self.spice.run(self.state_commands(code, vsup, 0, "to") + self.hint_commands(boosted)
                       + self.reset_commands(temp) + shunted)
        try:
            lines = self.spice.run([f"dc vmove 0 1 {1 / BOOST_STEPS:g}"])
        except SimulationError:
            return None
        if any("Transient op" in line for line in lines):
            return None
        solution = self._last_point()
        if not shunt:
            return self._direct(code, vsup, temp, solution)

        # step the shunt back up to the deck's own
        # Each step needs more than ngspice's 100 Newton iterations, although it starts close,
        # and the limit changes no converged result.
        longer = [f"option itl1={RELEASE_ITERATIONS}"]
        for release in RELEASE_SHUNTS:
            solution = self._direct(code, vsup, temp, solution, [f"option rshunt={release:g}"] + longer)
            if solution is None:
                return None
        return self._direct(code, vsup, temp, solution, longer)

    def settle(self, code, vsup, temp):
        """Find the operating point and leave the circuit there, so that the next analysis starts on it."""
        if self.state == (code, vsup, temp):
            return
        self.state = None
        # Newton's method from the last operating point failed at most new codes and took up
        # to 30 s to do so, so the boost comes first, and the way that worked last is tried first.
        # VQ's hint follows the supply, since from another supply's level Newton's method lost it
        last = follow_supply(self.solution or self.start, {"vdd": vsup})
        committed = follow_supply(self.start, {"vdd": vsup})
        attempts = [("through the FAST boost", self._boosted, last),
                    ("through the FAST boost under a shunt", self._shunted, last),
                    ("directly", self._direct, last)]
        if self.solution:
            attempts += [("through the FAST boost from the committed hints", self._boosted, committed),
                         ("through the FAST boost under a shunt from the committed hints", self._shunted, committed),
                         ("directly from the committed hints", self._direct, committed)]
        attempts.sort(key=lambda attempt: attempt[1] != self.preferred)
        for how, attempt, start in attempts:
            solution = attempt(code, vsup, temp, start)
            if solution is not None:
                self.preferred = attempt
                break
            self.log(f"code {code} at {vsup:g} V and {temp:g} C: no operating point {how}")
        else:
            raise SimulationError(f"no DC operating point at code {code}, {vsup:g} V and {temp:g} C")
        self.spice.run(self.hint_commands(solution) + self.reset_commands(temp))
        self.solution = solution
        self.state = (code, vsup, temp)

    def analyse(self, commands):
        lines = self.spice.run(commands)
        if any("Transient op" in line for line in lines):
            raise SimulationError("the analysis lost its operating point")
        return lines

    def ratio(self, code):
        self.settle(code, TRIM_VDD, TRIM_TEMP)
        values = self.spice.figures(self.analyse([
            f"ac dec 1 {TARGET_HZ:g} {MIDBAND_HZ:g}",
            f"let hp_mag = mag(v({self.output}))",
            "let hp_low = hp_mag[0]",
            "let hp_mid = hp_mag[1]",
            'echo "hp_low = $&hp_low"',
            'echo "hp_mid = $&hp_mid"',
            "destroy all",
        ]))
        if "hp_low" not in values or "hp_mid" not in values:
            raise SimulationError(f"no magnitudes at code {code}")
        return values["hp_low"] / values["hp_mid"]

    def corner(self, code, vsup, temp, workdir):
        self.settle(code, vsup, temp)
        path = Path(workdir) / f"trim_sweep_{code}_{vsup:g}v_{temp:g}c.txt"
        self.analyse(["ac dec 20 1 100k", f"wrdata {path} mag(v({self.output}))", "destroy all"])
        try:
            freq, mag = read_response(path)
            return highpass_corner(freq, mag, MIDBAND_HZ)
        except (OSError, ResponseError) as error:
            raise SimulationError(f"corner at code {code}: {error}") from None


def search(bench, log):
    """The trim code of the bench at 27 C and 1.2 V, held at the nearer end when out of range."""
    try:
        return search_code(bench.ratio, log=log)
    except TrimRangeError as error:
        log(f"out of range, code held at {error.code}: {error}")
        return error.code


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"trim: {', '.join(missing)} not set; run this as a signoff command bench")
    return {name: os.environ[name] for name in names}


def command_context(name):
    """The signoff environment of a command bench, its corner, run folder and a logger to stderr."""
    env = environment()

    def log(message):
        print(f"{name}: {message}", file=sys.stderr, flush=True)

    return env, float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]), Path(env["SIGNOFF_DIR"]), log


def main():
    env, vdd, temp, workdir, log = command_context("trim")
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, search at {TRIM_VDD:g} V and {TRIM_TEMP:g} C, "
        f"target ratio {TARGET_RATIO:.4f}")
    spice = None
    try:
        hints = present_hints(read_hints(vdd=vdd), env["SIGNOFF_NETLIST"], log)
        deck = workdir / "trim.sp"
        deck.write_text(trim_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], sorted(hints), hints))
        spice = Ngspice(deck, workdir)
        bench = Bench(spice, hints, log)

        # search at 27 C and 1.2 V
        code = search(bench, log)

        # corners along the way
        figures = {}
        for reference in (0, 16, 31):
            figures[f"fc_code{reference}_hz"] = bench.corner(reference, TRIM_VDD, TRIM_TEMP, workdir)

        # hold the code at the corner's own supply and temperature
        figures["fc_untrimmed_hz"] = bench.corner(NOMINAL_CODE, vdd, temp, workdir)
        figures["code"] = code
        figures["fc_trimmed_hz"] = bench.corner(code, vdd, temp, workdir)
    except (OSError, SimulationError, MonotonicityError, ValueError) as error:
        log(f"failed: {error}")
        return 1
    finally:
        if spice:
            spice.close()

    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
