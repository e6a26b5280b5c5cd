"""Tests of the sign-off bench measurements."""
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?!\S)", re.M)
ERROR = re.compile(r"(?im)^[ \t]*error\b.*$|^.*\bfailed![ \t]*$")

# ngspice simulates at 27 C unless told otherwise
BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# lowest allowed preamplifier gain, 32.5 dB
GAIN_FLOOR = 42.17


BENCH_NAMES = ["recovery", "startup", "leak", "psrr", "stab", "function", "ac", "noise", "divider"]


@dataclass
class Run:
    output: str
    figures: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)


def control_block(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    found = re.search(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*", text)
    assert found, f"benches/{bench}.sp has no .control block"
    return found[0]


def stub(name, **params):
    text = (CASES / f"measure_{name}.inc").read_text()
    overrides = "".join(f".param {key}={value}\n" for key, value in params.items())
    return text + overrides


def edited(text, old, new):
    assert old in text, f"{old!r} is not in the stub"
    return text.replace(old, new)


def simulate(bench, circuit, folder, timeout=30):
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # build the deck around the bench's own control block
    deck = "\n".join([f"{bench} measurement on a stub", circuit.rstrip(), "", control_block(bench), ".end", ""])
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)

    # run ngspice and collect its figures and errors
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = done.stdout + done.stderr
    run = Run(output)
    for name, value in FIGURE.findall(done.stdout):
        run.figures[name.lower()] = float(value)
    run.errors = ERROR.findall(output)
    if done.returncode:
        run.errors.append(f"ngspice exited with {done.returncode}")
    print(f"{bench}: {len(run.figures)} figures, {len(run.errors)} errors")
    return run


def clean(run, *names):
    assert not run.errors, "ngspice reported:\n" + "\n".join(run.errors[:5])
    for name in names:
        assert name in run.figures, f"{name} missing from the output:\n{run.output[-2000:]}"
        print(f"  {name} = {run.figures[name]:.6g}")
    return run.figures


def refuses(run, name):
    shown = run.figures.get(name)
    print(f"  {name} = {shown}, errors: {run.errors[:2]}")
    assert name not in run.figures or run.errors, f"{name} = {shown} printed with no error"


# In the control language a bare < or > redirects input or output, so only print may carry one.
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_control_block_has_no_stray_redirection(bench):
    block = control_block(bench)
    assert block.startswith(".control") and block.endswith(".endc")
    for line in block.splitlines():
        if not line.lstrip().startswith(("*", "print ")):
            assert not re.search(r"[<>]", line), f"benches/{bench}.sp: {line.strip()}"


# recovery
CHECK_S = 17.0e-3      # 1 ms after SER rises at 16.0 ms in the stub
PRE_MID_S = 15.39e-3   # middle of the pre-pulse window


def recovery_expected(drift=1e-3, step=2e-3, early=0.0, late=0.0, gap=0.5e-3, rec=6e-3):
    # the later half-millisecond before the pulse holds -drift for 9.5 us of its 500
    slope = drift * (1 - 9.5 / 500) / 0.5e-3
    return {
        "residual_uv": abs(step) / GAIN_FLOOR * 1e6,
        "excursion_mv": max(abs(late), abs(gap), abs(rec), abs(step)) * 1e3,
        "prepulse_drift_uv": abs(slope * (CHECK_S - PRE_MID_S)) / GAIN_FLOOR * 1e6,
        "record_step_mv": (rec - gap) * 1e3,
        "reset_gap_mv": -gap * 1e3,
    }


# the second case has the glitch after the pulse as the largest excursion, the third the step at
# the RECORD edge; the record step is negative in the second and positive in the others
@pytest.mark.parametrize("params", [
    {"step": 2e-3, "early": 50e-3},
    {"step": -2e-3, "late": -30e-3, "gap": 1e-3, "rec": -1e-3},
    {"step": 5e-3, "late": 12e-3, "drift": -2e-3, "gap": -0.5e-3, "rec": 20e-3},
])
def test_recovery_known_answer(params, tmp_path):
    figures = clean(simulate("recovery", stub("recovery", **params), tmp_path),
                    "residual_uv", "excursion_mv", "prepulse_drift_uv", "record_step_mv", "reset_gap_mv",
                    "blank_end_s", "record_s")
    assert figures["blank_end_s"] == pytest.approx(16.0e-3, abs=2e-6)
    assert figures["record_s"] == pytest.approx(16.02e-3, abs=2e-6)
    for name, value in recovery_expected(**params).items():
        assert figures[name] == pytest.approx(value, rel=0.005), name


def test_recovery_missing_outp_fails(tmp_path):
    circuit = edited(stub("recovery"), "VOUTP outp 0", "VOUTP outq 0")
    run = simulate("recovery", circuit, tmp_path)
    for name in ("residual_uv", "excursion_mv", "record_step_mv"):
        refuses(run, name)


# Without SER rising after the pulse there is no end of blanking to measure from.
@pytest.mark.parametrize("blanking", ["15.47m 0 17.2m 0)", "15.47m 1.2 17.2m 1.2)"], ids=["missing", "stuck"])
def test_recovery_without_blank_end_fails(blanking, tmp_path):
    circuit = edited(stub("recovery"), "15.47m 0 15.9995m 0 16.0005m 1.2)", blanking)
    run = simulate("recovery", circuit, tmp_path)
    refuses(run, "residual_uv")
    refuses(run, "prepulse_drift_uv")


# Without RST falling after the pulse there is no RECORD edge for the step.
def test_recovery_without_record_edge_fails(tmp_path):
    circuit = edited(stub("recovery"), "16.0195m 1.2 16.0205m 0)", "17.2m 1.2)")
    run = simulate("recovery", circuit, tmp_path)
    refuses(run, "record_step_mv")
    refuses(run, "reset_gap_mv")


# startup
def settle_expected(first, second):
    # each bump decays linearly over 0.3 ms, to 1.5 ms or to 6.5 ms
    for end, bump in ((6.5, second), (1.5, first)):
        if abs(bump) > 10e-3:
            return end - 0.3 * 10e-3 / abs(bump) - 0.021
    return 0.0


@pytest.mark.parametrize("first, second", [
    (0.1, 15e-3),
    (15e-3, -0.1),
    (-12e-3, 9e-3),
    (9e-3, 0.0),
])
def test_startup_known_answer(first, second, tmp_path):
    run = simulate("startup", stub("startup", first=first, second=second), tmp_path)
    figures = clean(run, "settle_ms", "init_end_s", "ref_v", "fast_step_mv", "tail_error_pct")
    assert figures["settle_ms"] == pytest.approx(settle_expected(first, second), abs=0.006)
    # the 0.4 mV step and 0.05 mV of ramp in the 50 us after it
    assert figures["fast_step_mv"] == pytest.approx(0.45, abs=0.002)
    assert figures["init_end_s"] == pytest.approx(1.55e-3, abs=1e-6)
    assert figures["ref_v"] == pytest.approx(0.6, abs=1e-9)
    assert figures["tail_error_pct"] == pytest.approx(0.0, abs=1e-6)


# the tail through VTAIL at the end of INIT against its final 36 uA, from below and from above
@pytest.mark.parametrize("tailinit, expected", [("30u", 16.6667), ("40u", 11.1111)])
def test_startup_tail_current(tailinit, expected, tmp_path):
    figures = clean(simulate("startup", stub("startup", tailinit=tailinit), tmp_path), "tail_error_pct")
    assert figures["tail_error_pct"] == pytest.approx(expected, abs=0.001)


def test_startup_missing_tail_probe_fails(tmp_path):
    circuit = edited(stub("startup"), "VTAIL itail 0 DC 0.9", "VTAILX itail 0 DC 0.9")
    run = simulate("startup", circuit, tmp_path)
    refuses(run, "tail_error_pct")


def startup_figure(tmp_path, name, **values):
    """One figure of the startup measures on the stub."""
    return clean(simulate("startup", stub("startup", **values), tmp_path), name)[name]


@pytest.mark.parametrize("fstep, expected", [("-0.9m", 0.85), ("2m", 2.05)])
def test_startup_fast_step_sign(fstep, expected, tmp_path):
    assert startup_figure(tmp_path, "fast_step_mv", fstep=fstep) == pytest.approx(expected, abs=0.002)


# VQ less VDD 1 us before the end of INIT, at 1.55 ms, and over the last half millisecond
@pytest.mark.parametrize("vqinit, vqhold", [("-2m", "0.5m"), ("3m", "-40m")])
def test_startup_dummy_drive_level(vqinit, vqhold, tmp_path):
    figures = clean(simulate("startup", stub("startup", vqinit=vqinit, vqhold=vqhold), tmp_path),
                    "vq_init_mv", "vq_hold_mv")
    assert figures["vq_init_mv"] == pytest.approx(float(vqinit[:-1]), abs=1e-6)
    assert figures["vq_hold_mv"] == pytest.approx(float(vqhold[:-1]), abs=1e-6)


# each figure refuses when its signal is missing from the stub
@pytest.mark.parametrize("old, new, figure", [
    ("VFAST fast 0 PWL(0 0 20u 1.2 0.35m 1.2 0.3501m 0)", "VFAST fast 0 DC 0", "fast_step_mv"),
    ("VOUTP outp 0", "VOUTP outq 0", "settle_ms"),
    ("VGUARD guard 0", "VGUARD grd 0", "guard_settle_ms"),
    ("VQ vq 0", "VQ vqq 0", "vq_init_mv"),
], ids=["fast edge", "outp", "guard", "vq"])
def test_startup_missing_signal_fails(old, new, figure, tmp_path):
    run = simulate("startup", edited(stub("startup"), old, new), tmp_path)
    refuses(run, figure)


# GUARD crosses 10 mV below REF 0.928 of the way from 20 us to tguard, read on a step of at most 5 us
@pytest.mark.parametrize("tguard, expected", [("0.1m", 0.0942), ("2m", 1.857)])
def test_startup_guard_settling(tguard, expected, tmp_path):
    assert startup_figure(tmp_path, "guard_settle_ms", tguard=tguard) == pytest.approx(expected, abs=0.006)


# leak
@pytest.mark.parametrize("params, record, blank", [
    ({"record_base": 3e-12, "record_slope": 200e-12, "blank_base": 1e-12, "blank_slope": -50e-12}, 33.0, 8.5),
    ({"record_base": 2e-12, "record_slope": 40e-12, "blank_base": -5e-12, "blank_slope": 300e-12}, 8.0, 50.0),
])
def test_leak_worst_mode_and_offset(params, record, blank, tmp_path):
    figures = clean(simulate("leak", stub("leak", **params), tmp_path),
                    "pad_record_pa", "pad_blank_pa", "pad_leak_pa", "outp_minus_x_mv")
    assert figures["pad_record_pa"] == pytest.approx(record, rel=1e-4)
    assert figures["pad_blank_pa"] == pytest.approx(blank, rel=1e-4)
    assert figures["pad_leak_pa"] == pytest.approx(max(record, blank), rel=1e-4)
    assert figures["outp_minus_x_mv"] == pytest.approx(2.3, abs=1e-6)
    assert figures["guard_offset_mv"] == pytest.approx(-4.4, abs=1e-6)


def test_leak_missing_source_fails(tmp_path):
    circuit = edited(stub("leak"), "VPAD src ref", "VPADX src ref")
    run = simulate("leak", circuit, tmp_path)
    refuses(run, "pad_leak_pa")


def test_leak_missing_guard_fails(tmp_path):
    circuit = edited(stub("leak"), "VGUARD guard 0", "VGUARD grd 0")
    run = simulate("leak", circuit, tmp_path)
    refuses(run, "guard_offset_mv")


# psrr
def bandpass(freq, f0, q):
    x = 1j * freq / f0
    return x / (x * x + x / q + 1)


def psrr_expected(freq):
    signal = np.abs(40 / (1 + 1j * freq / 20e3))
    supply = np.abs(10e-3 + 20e-3 * bandpass(freq, 1e3, 2) + 50e-3 * bandpass(freq, 20e3, 2))
    return 20 * np.log10(signal / supply)


def test_psrr_minimum_in_band(tmp_path):
    run = simulate("psrr", stub("psrr"), tmp_path)
    figures = clean(run, "psrr_min_db", "psrr_1k_db", "psrr_100k_db", "ref_ripple_5k_db")
    assert figures["ref_ripple_5k_db"] == pytest.approx(-60.0, abs=0.01)

    # evaluate the stub on the bench's own sweep points
    grid = 100 * 10 ** (np.arange(67) / 20)
    band = grid[grid <= 5e3]
    expected = psrr_expected(band)
    where = band[np.argmin(expected)]
    assert psrr_expected(grid).min() < expected.min() - 6, "the stub must be worse outside the band"
    assert figures["psrr_min_db"] == pytest.approx(expected.min(), abs=0.01)
    assert figures["psrr_1k_db"] == pytest.approx(psrr_expected(np.array([1e3]))[0], abs=0.01)
    assert figures["psrr_100k_db"] == pytest.approx(psrr_expected(np.array([100e3]))[0], abs=0.01)

    # check the frequency of the minimum
    at = re.search(rf"(?m)^psrr_min_db\s*=\s*{NUMBER}\s+at=\s*({NUMBER})", run.output)
    assert at and float(at[1]) == pytest.approx(where, rel=1e-3)


def test_psrr_missing_supply_fails(tmp_path):
    circuit = edited(stub("psrr"), "VSUP vsup 0", "VSUPPLY vsup 0")
    run = simulate("psrr", circuit, tmp_path)
    refuses(run, "psrr_min_db")


# stab
def unity_margin(loop):
    """Phase margin and crossing of a loop gain, bisected for unity on a log scale."""
    low, high = 1e3, 1e9
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + np.degrees(np.angle(loop(low))), low


def loop_margin(gm):
    def loop(freq):
        s = 2j * np.pi * freq
        z_n = 1 / (1 / 20e3 + s * 5e-12)
        z_x = 50e3 + z_n
        z_a = 1 / (1 / 100e3 + s * 10e-12 + 1 / z_x)
        return gm * z_a * z_n / z_x

    return unity_margin(loop)


def test_tian_reference_loop():
    margin, crossing = loop_margin(1e-3)
    assert margin == pytest.approx(47.74, abs=0.05)
    assert crossing == pytest.approx(2.772e6, rel=2e-3)


@pytest.mark.parametrize("gm_record, gm_reset, gm_open", [
    (1e-3, 3e-3, 2e-3),
    (0.5e-3, 2e-3, 3e-3),
])
def test_stab_margins(gm_record, gm_reset, gm_open, tmp_path):
    circuit = stub("stab", gm_record=gm_record, gm_reset=gm_reset, gm_open=gm_open)
    figures = clean(simulate("stab", circuit, tmp_path), "pm_record_deg", "pm_reset_deg",
                    "pm_deg_record", "pm_deg_reset", "pm_deg_reset_open", "fu_hz_record")
    record, crossing = loop_margin(gm_record)
    reset, _ = loop_margin(gm_reset)
    reset_open, _ = loop_margin(gm_open)
    assert figures["pm_record_deg"] == pytest.approx(record, abs=0.2)
    assert figures["fu_hz_record"] == pytest.approx(crossing, rel=0.01)
    assert figures["pm_deg_reset"] == pytest.approx(reset, abs=0.2)
    assert figures["pm_deg_reset_open"] == pytest.approx(reset_open, abs=0.2)
    assert figures["pm_reset_deg"] == pytest.approx(min(reset, reset_open), abs=0.2)


def follower_margin(gm):
    def loop(freq):
        return gm * 1e6 / ((1 + 2j * np.pi * freq * 1e-6) * (1 + 2j * np.pi * freq * 1e-8))

    return unity_margin(loop)


def test_follower_reference_loop():
    # 100 / (78.6 * 1.27) at 12.5 MHz, phase -89.27 - 38.17 deg
    margin, crossing = follower_margin(100e-6)
    assert margin == pytest.approx(52.56, abs=0.05)
    assert crossing == pytest.approx(12.51e6, rel=2e-3)


@pytest.mark.parametrize("gm_guard", [100e-6, 20e-6])
def test_stab_guard_margin(gm_guard, tmp_path):
    figures = clean(simulate("stab", stub("stab", gm_guard=gm_guard), tmp_path), "pm_guard_deg", "fu_guard_hz")
    margin, crossing = follower_margin(gm_guard)
    assert figures["pm_guard_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["fu_guard_hz"] == pytest.approx(crossing, rel=0.01)


def test_stab_dead_follower_fails(tmp_path):
    run = simulate("stab", stub("stab", gm_guard="1n"), tmp_path)
    refuses(run, "pm_guard_deg")


def test_stab_missing_current_probe_fails(tmp_path):
    circuit = edited(stub("stab"), "IINJ 0 outa", "IPROBE 0 outa")
    run = simulate("stab", circuit, tmp_path)
    refuses(run, "pm_record_deg")
    refuses(run, "pm_reset_deg")


def test_stab_dead_loop_fails(tmp_path):
    run = simulate("stab", stub("stab", gm_record="1u", gm_reset="1u", gm_open="1u"), tmp_path)
    refuses(run, "pm_record_deg")
    refuses(run, "pm_reset_deg")


def test_stab_one_dead_reset_setting_fails(tmp_path):
    run = simulate("stab", stub("stab", gm_open="1u"), tmp_path)
    refuses(run, "pm_reset_deg")


# function
@pytest.mark.parametrize("gain, offset, phase", [
    (40.0, 0.3, 40),
    (12.5, -0.2, -120),
])
def test_function_gain(gain, offset, phase, tmp_path):
    run = simulate("function", stub("function", gain=gain, offset=offset, phase=phase), tmp_path)
    figures = clean(run, "gain_db", "bus_mean")
    assert figures["gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.01)
    assert figures["bus_mean"] == pytest.approx(offset, abs=1e-4)


def test_function_missing_bus_fails(tmp_path):
    circuit = edited(stub("function"), "VOUT out 0", "VOUT bus 0")
    run = simulate("function", circuit, tmp_path)
    refuses(run, "gain_db")


# ac
def ac_expected(gain, freq):
    high_pass = 1j * freq / 100 / (1 + 1j * freq / 100)
    low_pass = 1 / (1 + 1j * freq / 20e3)
    return 20 * np.log10(abs(gain * high_pass * low_pass))


@pytest.mark.parametrize("gain", [40.0, 60.0])
def test_ac_gain(gain, tmp_path):
    figures = clean(simulate("ac", stub("ac", gain=gain), tmp_path),
                    "gain_1k_db", "bus_1k_db", "gain_100_db", "gain_10k_db")
    assert figures["gain_1k_db"] == pytest.approx(ac_expected(gain, 1e3), abs=0.005)
    assert figures["gain_100_db"] == pytest.approx(ac_expected(gain, 100), abs=0.005)
    assert figures["gain_10k_db"] == pytest.approx(ac_expected(gain, 10e3), abs=0.005)
    assert figures["bus_1k_db"] == pytest.approx(ac_expected(gain / 2, 1e3), abs=0.005)


def test_ac_missing_outp_fails(tmp_path):
    circuit = edited(edited(stub("ac"), "CLP outp 0", "CLP outq 0"), "RLP buf outp", "RLP buf outq")
    run = simulate("ac", circuit, tmp_path)
    refuses(run, "gain_1k_db")


# noise
@pytest.mark.parametrize("resistance", [100e3, 400e3])
def test_noise_thermal(resistance, tmp_path):
    figures = clean(simulate("noise", stub("noise", rnoise=resistance), tmp_path), "vin_rms_uv")
    expected = np.sqrt(4 * BOLTZMANN * KELVIN * resistance * 4900) * 1e6
    assert figures["vin_rms_uv"] == pytest.approx(expected, rel=0.002)


def test_noise_missing_source_fails(tmp_path):
    circuit = edited(stub("noise"), "VTIS tis ref", "VIN tis ref")
    run = simulate("noise", circuit, tmp_path)
    refuses(run, "vin_rms_uv")


# divider: fixed part and step of the tail against the code
@pytest.mark.parametrize("base, slope, fixed, ratio", [("62.5p", "2.5p", 25.0, 1.0), ("22.5p", "5p", 4.5, 2.0)])
def test_divider_fixed_part(base, slope, fixed, ratio, tmp_path):
    figures = clean(simulate("divider", stub("divider", base=base, slope=slope), tmp_path),
                    "fixed_steps", "step_ratio", "linearity_steps")
    assert figures["fixed_steps"] == pytest.approx(fixed, rel=1e-4)
    assert figures["step_ratio"] == pytest.approx(ratio, rel=1e-4)
    assert figures["linearity_steps"] == pytest.approx(0, abs=1e-4)


def test_divider_falling_tail_reads_negative(tmp_path):
    # a tail that falls with the code gives a negative fixed part, which the row's floor refuses
    figures = clean(simulate("divider", stub("divider", base="140p", slope="-2.5p"), tmp_path), "fixed_steps")
    assert figures["fixed_steps"] == pytest.approx(-56, rel=1e-4)


def test_divider_bow_is_seen(tmp_path):
    figures = clean(simulate("divider", stub("divider", bow="2.5p"), tmp_path), "linearity_steps")
    assert figures["linearity_steps"] == pytest.approx(1.0, rel=1e-3)


def test_divider_missing_tail_fails(tmp_path):
    circuit = edited(stub("divider"), "VTAIL tail_div tail DC 0", "VTAIL2 tail_div tail DC 0")
    run = simulate("divider", circuit, tmp_path)
    refuses(run, "fixed_steps")


def test_startup_probe_copy_wires_preamp_as_the_cell_does():
    print("startup: the bench copy of preamp differs from cells/preamp.sp by its tail probe only")
    def lines(path):
        return [line.split() for line in (ROOT / path).read_text().splitlines() if line and not line.startswith("*")]
    cell = lines("cells/preamp.sp")
    probe = [[word.replace("ITAIL_DIV", "ITAIL") for word in words] for words in lines("benches/preamp_tail_probe.inc")
             if words[0] != "VTAIL"]
    assert probe == cell
