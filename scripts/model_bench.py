#!/usr/bin/env python3
"""Channel model against the transistors."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
from block_bench import read_columns, run_deck  # noqa: E402
from hpcorner import MIDBAND_HZ, ResponseError, highpass_corner, read_response  # noqa: E402
from model import channel, parameters  # noqa: E402
from trim import (NOMINAL_CODE, TRIM_TEMP, TRIM_VDD, Bench, MonotonicityError, Ngspice,  # noqa: E402
                  SimulationError, TrimRangeError, command_context, hint_lines, present_hints, read_hints, search,
                  search_code, state_lines, trim_deck)

# held conditions of the trim yield, besides the trim point and the corner's own
EXTREMES = [(0.0, 1.08), (0.0, 1.32), (70.0, 1.08), (70.0, 1.32)]
PARAMETER_FILE = "model_params.json"
CURVE_FILE = "model_curve.txt"
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")
SWEEP = "dec 20 1 100k"

BLOCKS = """\
Model parameters from block runs
.include "{header}"
.include "{netlist}"

* supply, trim bits and FAST as the trim bench drives them
{state}
IBIAS 0 ibias DC 1u
XBIAS ibias fast ibota ibbuf iunit_bias vdd ref vdd 0 bias
VUNIT iunit iunit_bias DC 0

* copies of REF: one for the holds, and one without ripple for the OTA's INP
EHOLD hold 0 ref 0 1
EQUIET quiet_in 0 ref 0 1
RQUIET quiet_in quiet 1e9
CQUIET quiet 0 1

* divider and transconductor, OUT held at REF
XDIV iunit t0 t1 t2 t3 t4 tail_div vdd 0 trim_div
VTAIL tail_div tail DC 0
VGM gm_inp ref DC 0 AC 0
XGM gm_inp ref gm_out tail vdd 0 fb_gm
VGMX gm_out hold DC 0 AC 0
HGMX gm_noise 0 VGMX 1

* OTA with its loop closed at DC only
XOTA quiet ota_inm ota_out ibota vdd 0 ota
LOTA ota_out ota_fb 1e9
COTA ota_fb 0 1
VOTA ota_inm ota_fb DC 0 AC 0

* pad protection and switches while recording
VSW sw_pad hold DC 0 AC 0
XESD sw_pad sw_in vdd 0 esd_in
XSER sw_in sw_top vdd 0 0 ser_sw
XRST sw_x sw_outp 0 vdd iunit vdd 0 rst_sw
VSWTOP sw_top hold DC 0
VSWX sw_x hold DC 0 AC 0
VSWO sw_outp hold DC 0

* capacitor array, X held at 0 V
XCAP cap_top cap_x cap_outp cap_array
VCAPX cap_x 0 DC 0 AC 0
VCAPT cap_top 0 DC 0 AC 0
VCAPO cap_outp 0 DC 0 AC 0

{hints}
.end
"""

# analyses at the settled operating point, each group one call
ANALYSES = [
    ["op",
     "let ref_level = v(ref)", "let unit = i(vunit)", "let tail_nominal = i(vtail)",
     'echo "ref_v = $&ref_level"', 'echo "iunit_a = $&unit"', 'echo "tail_nominal = $&tail_nominal"'],
    ["alter vgm acmag=1", "ac {sweep}", "wrdata {prefix}_gm.txt i(vgmx)", "alter vgm acmag=0", "destroy all"],
    ["alter vota acmag=1", "ac {sweep}", "wrdata {prefix}_ota.txt v(ota_out) i(vota)", "alter vota acmag=0",
     "destroy all"],
    ["alter vsw acmag=1", "ac lin 1 1k 1k", "wrdata {prefix}_series.txt i(vswtop)", "alter vsw acmag=0",
     "destroy all"],
    ["alter vswx acmag=1", "alter vgmx acmag=1", "ac lin 1 1k 1k", "wrdata {prefix}_x_load.txt i(vswx) i(vgmx)",
     "alter vswx acmag=0", "alter vgmx acmag=0", "destroy all"],
    ["alter vcapt acmag=1", "ac lin 1 1k 1k", "wrdata {prefix}_c1.txt i(vcapx)", "alter vcapt acmag=0",
     "alter vcapo acmag=1", "ac lin 1 1k 1k", "wrdata {prefix}_cf.txt i(vcapx)", "alter vcapo acmag=0",
     "alter vcapx acmag=1", "ac lin 1 1k 1k", "wrdata {prefix}_cx.txt i(vcapx)", "alter vcapx acmag=0",
     "destroy all"],
    ["alter vrip acmag=1", "ac {sweep}", "wrdata {prefix}_supply.txt v(ref) v(ota_out) i(vgmx) i(vota) i(vswx)",
     "alter vrip acmag=0", "destroy all"],
    # each noise analysis leaves its integrated plot current
    ["noise v(ota_out) vota {sweep}", "setplot previous", "wrdata {prefix}_ota_noise.txt inoise_spectrum",
     "destroy all"],
    ["noise v(gm_noise) vgm {sweep}", "setplot previous", "wrdata {prefix}_gm_noise.txt onoise_spectrum",
     "destroy all"],
    ["noise v(ref) vrip {sweep}", "setplot previous", "wrdata {prefix}_ref_noise.txt onoise_spectrum",
     "destroy all"],
]

# The bias block's reference filter node of some TOhm sent sweeps of the whole block deck at
# 0 C into a second state (REF near 0.05 to 0.29 V, little tail current) at several codes, so
# the divider is swept on its own: the circuit of the divider bench, fed with the unit current
# and REF of the block run.
DIVIDER_BENCH = ROOT / "benches" / "divider.sp"
DIVIDER_SOURCES = {"IUNIT iunit 0 DC 2n": "IUNIT iunit 0 DC {iunit}", "VREF ref 0 DC 0.35": "VREF ref 0 DC {ref}"}
DIVIDER = """\
Trim divider over every code
.include "{header}"
.include "{netlist}"
.param vdd={vdd}

{circuit}
{hints}

.control
option temp={temp}
dc vcode 0.5 31.5 1
wrdata {prefix}_divider.txt i(vtail) v(ref)
.endc
.end
"""


def divider_circuit(text, iunit, ref):
    """The divider bench's circuit, from VSUP to its control block, with the block run's IUNIT and REF."""
    lines = text.splitlines()
    try:
        circuit = "\n".join(lines[next(index for index, line in enumerate(lines) if line.startswith("VSUP ")):
                                  lines.index(".control")])
    except (StopIteration, ValueError):
        raise ValueError("the divider bench has no VSUP line or no control block") from None
    for old, new in DIVIDER_SOURCES.items():
        if circuit.count(old) != 1:
            raise ValueError(f"the divider bench has no single line {old!r}")
        circuit = circuit.replace(old, new.format(iunit=iunit, ref=ref))
    return circuit.rstrip()


OUTPUTS = ["gm", "ota", "series", "x_load", "c1", "cf", "cx", "supply", "ota_noise", "gm_noise", "ref_noise"]


def read_vectors(path, count):
    """Frequencies and count complex vectors of a wrdata file, which repeats the frequency before each."""
    rows = read_columns(path, 3 * count)
    frequency = np.array([row[0] for row in rows])
    vectors = []
    for index in range(count):
        if any(row[3 * index] != row[0] for row in rows):
            raise ValueError(f"{path}: the frequency columns differ")
        vectors.append(np.array([complex(row[3 * index + 1], row[3 * index + 2]) for row in rows]))
    return frequency, vectors


def read_density(path, frequency):
    rows = read_columns(path, 2)
    values = np.array([row[1] for row in rows])
    if not np.allclose([row[0] for row in rows], frequency, rtol=1e-9):
        raise ValueError(f"{path}: frequencies differ from the responses'")
    if np.any(values < 0):
        raise ValueError(f"{path}: negative noise density")
    return values


def required_figures(found, names):
    """The figures that ngspice printed, each of names present and finite."""
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ValueError(f"block run printed no {', '.join(missing)}")
    return found


def check_temperature(text, temp_c):
    """Every analysis of a block run must have run at temp_c."""
    found = [float(value) for value in ANALYSIS_TEMP.findall(text)]
    if not found:
        raise ValueError("the block run reports no analysis temperature")
    wrong = sorted({value for value in found if abs(value - temp_c) > 1e-6})
    if wrong:
        raise ValueError(f"the block run for {temp_c:g} C ran analyses at {', '.join(f'{value:g}' for value in wrong)} C")


def farads(current, frequency):
    """Capacitance of a 1 V drive from the current into the driving source (which reads -jwC)."""
    return -float(np.imag(current[0])) / (2 * math.pi * frequency[0])


def divider_fit(paths, ref_v, tolerance=5e-3, least=28):
    """Step current and fixed part of tail = step (fixed + code), fitted over the codes.

    Each code is taken from the first sweep in which REF lies within tolerance of the nominal
    operating point's; a code that no sweep holds there is left out, and at least least codes
    must remain.
    """
    tails = {}
    for path in paths:
        rows = read_columns(path, 4)
        codes = [math.floor(row[0]) for row in rows]
        if sorted(codes) != list(range(1 << channel.BITS)):
            raise ValueError(f"{path}: the sweep does not hold every code once")
        for code, row in zip(codes, rows):
            if code not in tails and abs(row[3] - ref_v) <= tolerance:
                tails[code] = row[1]
    if len(tails) < least:
        lost = sorted(set(range(1 << channel.BITS)) - set(tails))
        raise ValueError(f"REF leaves {ref_v:.4f} V by more than {tolerance * 1e3:g} mV at codes {lost} in every sweep")
    codes = sorted(tails)
    step, intercept = np.polyfit(codes, [tails[code] for code in codes], 1)
    if step <= 0:
        raise ValueError("the tail current does not rise with the code")
    return float(step), float(intercept / step)


def condition_from_files(folder, prefix, figures, temp_c, vdd, code=NOMINAL_CODE):
    """A model Condition from the files and figures of one block run."""
    files = {name: folder / f"{prefix}_{name}.txt" for name in OUTPUTS}
    frequency, (gm,) = read_vectors(files["gm"], 1)
    ota_frequency, (ota_gain, ota_input) = read_vectors(files["ota"], 2)
    supply_frequency, (ref_supply, ota_supply, gm_supply, inm_supply, switch_supply) = read_vectors(files["supply"], 5)
    if not (np.array_equal(frequency, ota_frequency) and np.array_equal(frequency, supply_frequency)):
        raise ValueError(f"{prefix}: the sweeps have different frequencies")

    # capacitances at 1 kHz
    spot, (series,) = read_vectors(files["series"], 1)
    _, (switch_x, gm_x) = read_vectors(files["x_load"], 2)
    _, (from_top,) = read_vectors(files["c1"], 1)
    _, (from_outp,) = read_vectors(files["cf"], 1)
    _, (from_x,) = read_vectors(files["cx"], 1)
    # TOP and OUTP drive X's holding source, so their currents read +jwC there
    c1 = -farads(from_top, spot)
    cf = -farads(from_outp, spot)
    array_x = farads(from_x, spot) - c1 - cf
    spot_index = int(np.argmin(np.abs(np.log(frequency / spot[0]))))
    ota_x = -float(np.imag(ota_input[spot_index])) / (2 * math.pi * frequency[spot_index])
    cx = array_x + ota_x + farads(switch_x, spot) + farads(gm_x, spot)

    # divider: tail = step (fixed + code)
    unit = figures["iunit_a"]
    step, fixed = divider_fit([folder / f"{prefix}_divider.txt"], figures["ref_v"])

    # transconductor, from its lowest frequency
    tail = figures["tail_nominal"]
    gm_low = abs(gm[0])
    return channel.Condition(
        temp_c=temp_c, vdd=vdd, ref_v=figures["ref_v"], iunit_a=unit,
        fixed_steps=fixed, step_ratio=step * channel.DIVIDER_STEPS / unit,
        slope_factor=tail / (channel.PAIR_SPLIT * gm_low * channel.thermal_voltage(temp_c)),
        c1=c1, cf=cf, cx=cx, series_ohms=float(1 / np.real(series[0])), noise_code=code,
        frequency=frequency, ota_gain=ota_gain, ota_supply=ota_supply, ref_supply=ref_supply,
        x_supply=gm_supply + inm_supply + switch_supply, feedback_shape=gm / gm[0],
        ota_noise=read_density(files["ota_noise"], frequency), ref_noise=read_density(files["ref_noise"], frequency),
        feedback_noise=read_density(files["gm_noise"], frequency))


def block_condition(folder, header, netlist, temp_c, vdd, hints, log):
    """Simulate the blocks at one supply and temperature and return their model Condition.

    The operating point is found as the trim bench finds the channel's, through the FAST boost
    and a sweep of it, because from the hints alone Newton's method found states with REF tens
    of millivolts off and no tail current at 0 C.
    """
    prefix = "blocks_" + parameters.condition_key(temp_c, vdd).replace(".", "p")
    values = block_hint_values(hints)
    names = sorted(values)
    state = with_ripple("\n".join(state_lines(NOMINAL_CODE, vdd)))
    text = BLOCKS.format(header=header, netlist=netlist, state=state, hints="\n".join(hint_lines(names, values)))
    deck = folder / f"{prefix}.sp"
    deck.write_text(text)
    log(f"block runs at {temp_c:g} C and {vdd:g} V")
    outputs = [folder / f"{prefix}_{name}.txt" for name in OUTPUTS]
    for path in outputs:
        path.unlink(missing_ok=True)
    spice = Ngspice(deck, folder, transcript=f"{prefix}.log")
    try:
        bench = Bench(spice, values, log)
        bench.settle(NOMINAL_CODE, vdd, temp_c)
        lines = []
        for commands in ANALYSES:
            lines += bench.analyse([command.format(sweep=SWEEP, prefix=prefix) for command in commands])
    finally:
        spice.close()
    check_temperature("\n".join(lines), temp_c)
    figures = required_figures(spice.figures(lines), ["tail_nominal", "ref_v", "iunit_a"])
    missing = [path.name for path in outputs if not path.exists()]
    if missing:
        raise ValueError(f"the block run wrote no {', '.join(missing)}")

    # divider alone, fed as in the block run
    circuit = divider_circuit(DIVIDER_BENCH.read_text(), f"{figures['iunit_a']:.6e}", f"{figures['ref_v']:.6f}")
    divider = DIVIDER.format(header=header, netlist=netlist, vdd=vdd, temp=temp_c, circuit=circuit, prefix=prefix,
                             hints="\n".join(f".nodeset {name}={value:.6g}" for name, value in
                                             sorted(block_hint_values(hints, ("v(xdiv.", "v(xgm.", "v(tail"),
                                                                      "v(xdiv.").items())))
    run_deck(folder, prefix + "_divider", divider, [f"{prefix}_divider.txt"])
    check_temperature((folder / f"{prefix}_divider.log").read_text(), temp_c)
    return condition_from_files(folder, prefix, figures, temp_c, vdd)


def with_ripple(text):
    """The trim bench's supply lines with a ripple source VRIP in series with RSUP."""
    if text.count("RSUP vsup vdd 1") != 1:
        raise ValueError("the supply resistor RSUP is not where the model bench expects it")
    return text.replace("RSUP vsup vdd 1", "VRIP vsup ripple DC 0 AC 0\nRSUP ripple vdd 1")


# the afe's hints, renamed to this deck's instances
HINT_PREFIXES = {"v(xdut.xbias.": "v(xbias.", "v(xdut.xpre.xdiv.": "v(xdiv.", "v(xdut.xpre.xfb.": "v(xgm.",
                 "v(xdut.xpre.xota.": "v(xota."}
HINT_NODES = {"v(ref)": ["v(ref)"], "v(ibias)": ["v(ibias)"], "v(xdut.iunit)": ["v(iunit)", "v(iunit_bias)"],
              "v(xdut.ibota)": ["v(ibota)"], "v(xdut.ibbuf)": ["v(ibbuf)"],
              "v(xdut.xpre.itail)": ["v(tail)", "v(tail_div)"]}


def block_hint_values(hints, keep=("v(",), require="v(xbias."):
    """The afe's hints renamed to the block decks' nodes, for nodes that start with keep.

    From zero, the operating point at 0 C failed, because the reference filter's node of some
    TOhm needs a close start, as it does in the afe.
    """
    values = {}
    for name, value in sorted(hints.items()):
        targets = HINT_NODES.get(name, [])
        for prefix, replacement in HINT_PREFIXES.items():
            if name.startswith(prefix):
                targets = [replacement + name[len(prefix):]]
        values.update({target: value for target in targets if target.startswith(keep)})
    if not any(name.startswith(require) for name in values):
        raise ValueError(f"the hints hold no node {require}...")
    return values


# model side
def model_code(condition, log=None):
    """The production search on the model, held at the nearer end when out of range."""
    try:
        return search_code(lambda code: channel.trim_ratio(condition, code), log=log)
    except TrimRangeError as error:
        if log:
            log(f"model out of range, code held at {error.code}: {error}")
        return error.code


def model_corner(condition, code):
    return highpass_corner(*channel.response(condition, code), MIDBAND_HZ)


def write_curve(path, condition):
    lines = ["# code fc_hz"] + [f"{code} {model_corner(condition, code):.6g}" for code in range(1 << channel.BITS)]
    Path(path).write_text("\n".join(lines) + "\n")


# transistor side
def transistor_deck(header, netlist, names, hints):
    """The trim bench's circuit, with a ripple source in series with the supply."""
    return with_ripple(trim_deck(header, netlist, names, hints))


def transistor_figures(bench, code, vdd, temp, workdir):
    """Gain, noise with the 50 Ohm source and supply rejection at code, supply and temperature."""
    corner = bench.corner(code, vdd, temp, workdir)
    freq, mag = read_response(Path(workdir) / f"trim_sweep_{code}_{vdd:g}v_{temp:g}c.txt")
    gain = 20 * math.log10(float(np.interp(math.log(MIDBAND_HZ), np.log(freq), mag)))

    low, high = channel.BAND_HZ
    values = bench.spice.figures(bench.analyse([
        f"noise v({bench.output}) vsig lin 491 {low:g} {high:g} 1",
        "let noise_total = inoise_total",
        'echo "noise_total = $&noise_total"',
        "destroy all",
        f"ac dec 20 {low:g} {high:g}",
        "let gain_signal = mag(v(xdut.outp))",
        "set signal_plot = $curplot",
        "alter vsig acmag=0",
        "alter vrip acmag=1",
        f"ac dec 20 {low:g} {high:g}",
        "let rejection_db = 20 * log10({$signal_plot}.gain_signal / mag(v(xdut.outp)))",
        "let rejection = vecmin(rejection_db)",
        'echo "rejection = $&rejection"',
        "alter vsig acmag=1",
        "alter vrip acmag=0",
        "destroy all",
    ]))
    for name in ("noise_total", "rejection"):
        if name not in values:
            raise SimulationError(f"no {name} at code {code}")
    return {"corner": corner, "gain_db": gain, "noise_uv": values["noise_total"] * 1e6, "psrr_db": values["rejection"]}


def conditions_to_run(temp, vdd, held=None):
    """The trim point and the corner's own condition, and the yield's held conditions when asked.

    The held conditions cost four more block runs a corner, so only 'make trim-yield' asks for
    them, through MODEL_HELD_CONDITIONS=all.
    """
    held = os.environ.get("MODEL_HELD_CONDITIONS", "") if held is None else held
    if held not in ("", "all"):
        raise ValueError(f"MODEL_HELD_CONDITIONS is {held!r}; it may be 'all' or empty")
    wanted = [(TRIM_TEMP, TRIM_VDD), (temp, vdd)] + (EXTREMES if held == "all" else [])
    unique = []
    for item in wanted:
        if item not in unique:
            unique.append(item)
    return unique


def main():
    env, vdd, temp, workdir, log = command_context("model")
    header = str(Path(env["SIGNOFF_HEADER"]).resolve())
    netlist = str(Path(env["SIGNOFF_NETLIST"]).resolve())
    spice = None
    try:
        # model parameters from the blocks
        hints = present_hints(read_hints(vdd=vdd), netlist, log)
        conditions = {}
        for temp_c, supply in conditions_to_run(temp, vdd):
            conditions[parameters.condition_key(temp_c, supply)] = block_condition(workdir, header, netlist, temp_c,
                                                                                   supply, hints, log)
        trim_point = conditions[parameters.condition_key(TRIM_TEMP, TRIM_VDD)]
        own = conditions[parameters.condition_key(temp, vdd)]
        parameters.save(workdir / PARAMETER_FILE, conditions)
        write_curve(workdir / CURVE_FILE, trim_point)

        # trim on the model
        code = model_code(trim_point, log=lambda line: log("model " + line))
        model = {
            "corner": model_corner(own, code),
            "untrimmed": model_corner(own, NOMINAL_CODE),
        }

        # trim on the transistors
        deck = workdir / "model_transistors.sp"
        deck.write_text(transistor_deck(header, netlist, sorted(hints), hints))
        spice = Ngspice(deck, workdir, transcript="model_ngspice.log")
        bench = Bench(spice, hints, log)
        transistor_code = search(bench, lambda line: log("transistors " + line))
        transistors = transistor_figures(bench, transistor_code, vdd, temp, workdir)

        # the model at the transistors' code, for the like-for-like figures
        noise_source, _ = channel.noise_rms(own, transistor_code, electrode=False)
        noise_electrode, parts = channel.noise_rms(own, transistor_code, electrode=True)
        figures = {
            "fc_error_pct": 100 * abs(model["corner"] - transistors["corner"]) / transistors["corner"],
            "model_code": code,
            "transistor_code": transistor_code,
            "fc_model_hz": model["corner"],
            "fc_transistor_hz": transistors["corner"],
            "fc_model_untrimmed_hz": model["untrimmed"],
            "gain_model_db": channel.gain_db(own, transistor_code),
            "gain_transistor_db": transistors["gain_db"],
            "noise_model_source_uv": noise_source * 1e6,
            "noise_transistor_source_uv": transistors["noise_uv"],
            "noise_model_uv": noise_electrode * 1e6,
            "psrr_model_db": channel.psrr_min_db(own, transistor_code),
            "psrr_transistor_db": transistors["psrr_db"],
        }
        for name, value in parts.items():
            figures[f"noise_model_{name}_uv"] = value * 1e6
    except (OSError, RuntimeError, ValueError, SimulationError, MonotonicityError, ResponseError) as error:
        log(f"failed: {error}")
        return 1
    finally:
        if spice:
            spice.close()

    log(f"parameters at {temp:g} C and {vdd:g} V: IUNIT {own.iunit_a * 1e9:.4g} nA, fixed part "
        f"{own.fixed_steps:.3f} steps, step ratio {own.step_ratio:.4f}, n {own.slope_factor:.4f}, "
        f"C1 {own.c1 * 1e15:.1f} fF, CF {own.cf * 1e15:.2f} fF, Cx {own.cx * 1e15:.0f} fF, "
        f"series {own.series_ohms:.0f} Ohm")
    for name, value in figures.items():
        print(f"{name} = {value}" if name.endswith("code") else f"{name} = {value:.5g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
