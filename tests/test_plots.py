"""Tests of the datasheet plots."""
import math
import re
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402
from plots import InputError  # noqa: E402
from recovery import WAVES  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CELLS_EXTRACTED = """* The cells of bench ac
* cap_array, extracted by Magic
.subckt cap_array TOP X OUTP
.ends cap_array
* ota, extracted by the project
* ota
.subckt ota INP INM OUT IB VDD VSS
.ends ota
* esd_in
.subckt esd_in PAD IN VDD VSS
.ends esd_in
"""
CELLS_SCHEMATIC = """* The cells of bench trim
* cap_array
.subckt cap_array TOP X OUTP
.ends cap_array
* ota
.subckt ota INP INM OUT IB VDD VSS
.ends ota
"""
TRIM_LOG = """trim: corner tt, search at 1.2 V and 27 C, target ratio 0.7106
trim: code  0: ratio 0.8479
trim: code 10 at 1.08 V and 0 C: no operating point through the FAST boost
fc_code0_hz = 66.57
fc_code16_hz = 109.3
fc_code31_hz = 150.6
fc_untrimmed_hz = 93.66
code = 11
fc_trimmed_hz = 96.54
"""

# recovery waves: S_ser opens at 1.0 ms and recloses at 1.5 ms, S_rst opens at 1.7 ms,
# and OUTP sits 3 mV above its 0.5 V pre-pulse level at 1.7 ms, decaying with 1 ms
VDD = 1.32
STEP_S = 1e-6


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def columns(rows):
    return "".join(" " + "  ".join(f"{value:.10e}" for value in row) + " \n" for row in rows)


def model_curve(fc0=66.0, codes=range(32)):
    return "# code fc_hz\n" + "".join(f"{code} {fc0 * (25 + code) / 25:.4f}\n" for code in codes)


def edge(time, at, rising, width=2e-6):
    level = np.clip((time - at) / width, 0.0, 1.0)
    return VDD * (level if rising else 1 - level)


def recovery_waves():
    time = np.arange(0.0, 3e-3 + STEP_S / 2, STEP_S)
    ser = np.where(time < 1.25e-3, edge(time, 1.0e-3, False), edge(time, 1.5e-3, True))
    rst = np.where(time < 1.35e-3, edge(time, 1.0e-3, True), edge(time, 1.7e-3, False))
    outp = np.where(time < 1.7e-3, 0.5, 0.5 + 3e-3 * np.exp(-(time - 1.7e-3) / 1e-3))
    outp = np.where((time > 1.0015e-3) & (time < 1.7e-3), 0.48, outp)
    waves = {"outp": outp, "x": np.full_like(time, 0.35), "top": np.full_like(time, 0.3),
             "pad": np.full_like(time, 0.3), "ref": np.full_like(time, 0.35), "rst": rst, "ser": ser}
    return time, waves


def recovery_text(time, waves, shift=None):
    rows = []
    for index, moment in enumerate(time):
        row = []
        for number, name in enumerate(plots.RECOVERY_WAVES):
            row += [moment + (1e-9 if shift == number else 0.0), waves[name][index]]
        rows.append(row)
    return columns(rows)


# readers of the wrdata files
def test_ac_known_answer(tmp_path):
    path = write(tmp_path / "ac_response.txt", columns([[10, 0, -5], [1e3, -50, 0], [1e5, 0, 5]]))
    freq, response = plots.read_ac(path)
    gain, phase = plots.gain_phase(response)
    print(f"gain {gain}, phase {phase}")
    assert freq == pytest.approx([10, 1e3, 1e5])
    assert gain == pytest.approx([13.979, 33.979, 13.979], abs=1e-3)
    assert phase == pytest.approx([-90, -180, -270], abs=1e-9)


def test_noise_known_answer(tmp_path):
    path = write(tmp_path / "noise_density.txt", columns([[100, 290e-9], [110, 266e-9], [5e3, 41e-9]]))
    freq, density = plots.read_noise(path)
    assert freq == pytest.approx([100, 110, 5e3])
    assert density == pytest.approx([290e-9, 266e-9, 41e-9], rel=1e-9)


def test_psrr_known_answer(tmp_path):
    path = write(tmp_path / "psrr_response.txt", columns([[100, 50.73], [1e3, 49.91], [1e5, 36.3]]))
    freq, rejection = plots.read_psrr(path)
    assert freq == pytest.approx([100, 1e3, 1e5])
    assert rejection == pytest.approx([50.73, 49.91, 36.3])


@pytest.mark.parametrize("reader, text", [
    (plots.read_ac, " 1.0e1 0 -5\n 1.0e3 -50\n"),
    (plots.read_ac, " 1.0e1 0 -5\n 1.0e3 nan 0\n"),
    (plots.read_ac, "Error: no such vector v(xdut.outp)\n"),
    (plots.read_ac, " 1.0e3 -50 0\n 1.0e1 0 -5\n"),
    (plots.read_ac, " 1.0e3 -50 0\n"),
    (plots.read_noise, ""),
    (plots.read_noise, " 100 2.9e-7\n 110 -2.6e-7\n"),
    (plots.read_noise, " 100 2.9e-7 0\n 110 2.6e-7 0\n"),
    (plots.read_psrr, " 100 50.7\n 100 50.6\n"),
    (plots.read_psrr, " 100 50.7\n 1e3 4x.9\n"),
], ids=["short row", "nan", "error text", "backwards", "one row", "empty", "negative density",
        "three columns", "repeated frequency", "bad number"])
def test_garbled_sweep_fails(reader, text, tmp_path):
    path = write(tmp_path / "sweep.txt", text)
    with pytest.raises(InputError) as caught:
        reader(path)
    print(caught.value)


@pytest.mark.parametrize("reader", [plots.read_ac, plots.read_noise, plots.read_psrr, plots.read_model_curve,
                                    plots.read_trim, plots.read_recovery])
def test_missing_file_fails(reader, tmp_path):
    with pytest.raises(InputError, match="not found"):
        reader(tmp_path / "absent.txt")


# model curve
def test_model_curve_known_answer(tmp_path):
    path = write(tmp_path / "model_curve.txt", model_curve(codes=reversed(range(32))))
    codes, corners = plots.read_model_curve(path)
    assert list(codes) == list(range(32))
    assert corners[0] == pytest.approx(66.0)
    assert corners[10] == pytest.approx(92.4)
    assert corners[31] == pytest.approx(147.84)


@pytest.mark.parametrize("text", [
    model_curve().replace("# code fc_hz\n", ""),
    model_curve().replace("# code fc_hz", "# fc_hz code"),
    model_curve(codes=range(31)),
    model_curve(codes=list(range(31)) + [30]),
    model_curve(codes=range(1, 33)),
    model_curve().replace("\n5 ", "\n5.5 "),
    model_curve().replace("\n7 ", "\n7 -"),
    model_curve().replace("\n9 ", "\n9 1 "),
    model_curve().replace("\n12 ", "\n12 x"),
], ids=["no header", "other header", "31 codes", "repeated code", "codes 1 to 32", "fractional code",
        "negative corner", "three words", "bad number"])
def test_garbled_model_curve_fails(text, tmp_path):
    with pytest.raises(InputError) as caught:
        plots.read_model_curve(write(tmp_path / "model_curve.txt", text))
    print(caught.value)


# trim figures
def test_trim_figures_known_answer(tmp_path):
    figures = plots.read_trim(write(tmp_path / "command.log", TRIM_LOG))
    assert figures == {"fc_code0_hz": 66.57, "fc_code16_hz": 109.3, "fc_code31_hz": 150.6, "code": 11,
                       "fc_trimmed_hz": 96.54}


@pytest.mark.parametrize("text", [
    TRIM_LOG.replace("fc_code31_hz = 150.6\n", ""),
    TRIM_LOG + "code = 12\n",
    TRIM_LOG.replace("96.54", "abc"),
    TRIM_LOG.replace("96.54", "nan"),
    "",
], ids=["missing figure", "printed twice", "bad number", "nan", "empty"])
def test_garbled_trim_log_fails(text, tmp_path):
    with pytest.raises(InputError) as caught:
        plots.read_trim(write(tmp_path / "command.log", text))
    print(caught.value)


# recovery waves
def test_recovery_columns_follow_the_bench():
    names = [re.sub(r"^v\((?:.*\.)?(\w+)\)$", r"\1", wave) for wave in WAVES]
    assert names == plots.RECOVERY_WAVES


def test_recovery_known_answer(tmp_path):
    time, waves = recovery_waves()
    read_time, read_waves = plots.read_recovery(write(tmp_path / "recovery_waves.txt", recovery_text(time, waves)))
    assert read_time == pytest.approx(time, abs=1e-15)
    assert read_waves["rst"] == pytest.approx(waves["rst"])
    events = plots.recovery_events(read_time, read_waves, VDD)
    print(events)
    assert events["start"] == pytest.approx(1.001e-3, abs=1e-9)
    assert events["reclosed"] == pytest.approx(1.501e-3, abs=1e-9)
    assert events["end"] == pytest.approx(1.701e-3, abs=1e-9)
    # 1 ms after S_ser closes, as the bench checks, not after S_rst opens
    assert events["check"] == pytest.approx(2.501e-3, abs=1e-9)
    assert events["pre"] == pytest.approx(0.5, abs=1e-12)
    check = np.interp(events["check"], read_time, read_waves["outp"]) - events["pre"]
    assert check == pytest.approx(3e-3 * math.exp(-0.801), rel=1e-3)


def test_recovery_garbled_fails(tmp_path):
    time, waves = recovery_waves()
    with pytest.raises(InputError, match="time columns differ"):
        plots.read_recovery(write(tmp_path / "shifted.txt", recovery_text(time, waves, shift=3)))
    text = recovery_text(time, waves).splitlines()
    text[20] = " ".join(text[20].split()[:-1])
    with pytest.raises(InputError, match="13 numbers"):
        plots.read_recovery(write(tmp_path / "short.txt", "\n".join(text)))


@pytest.mark.parametrize("change, message", [
    ("ser", "S_ser never opens"),
    ("rst", "S_rst never opens"),
    ("stop", "before the check"),
], ids=["no pulse", "no reset end", "too short"])
def test_recovery_without_events_fails(change, message):
    time, waves = recovery_waves()
    if change == "stop":
        keep = time < 2.5e-3
        time, waves = time[keep], {name: wave[keep] for name, wave in waves.items()}
    else:
        waves[change] = np.full_like(time, VDD)
    with pytest.raises(InputError, match=message):
        plots.recovery_events(time, waves, VDD)


# source of a run
def test_source_names_the_extracted_blocks(tmp_path):
    write(tmp_path / "cells.spice", CELLS_EXTRACTED)
    assert plots.read_source(tmp_path) == "cap_array, ota extracted, other blocks from the schematic"
    write(tmp_path / "cells.spice", CELLS_SCHEMATIC)
    assert plots.read_source(tmp_path) == "schematic"


def test_source_garbled_or_missing_fails(tmp_path):
    with pytest.raises(InputError, match="not found"):
        plots.read_source(tmp_path)
    write(tmp_path / "cells.spice", CELLS_EXTRACTED.split("\n", 1)[1])
    with pytest.raises(InputError, match="first line"):
        plots.read_source(tmp_path)


# whole plots from a copy of a run's folder layout
def make_run(folder):
    spec = folder / "spec"
    for corner in CORNERS:
        response = [(f, -50 * 1j * f / (100 + 1j * f)) for f in np.logspace(1, 5, 41)]
        write(spec / "ac" / corner / "ac_response.txt", columns([[f, h.real, h.imag] for f, h in response]))
        write(spec / "noise" / corner / "noise_density.txt",
              columns([[f, 40e-9 * math.sqrt(1 + 1e4 / f)] for f in np.linspace(100, 5e3, 50)]))
        write(spec / "psrr" / corner / "psrr_response.txt",
              columns([[f, 50 - 10 * math.log10(1 + (f / 1e4) ** 2)] for f in np.logspace(2, 5, 31)]))
        write(spec / "trim" / corner / "command.log", TRIM_LOG)
        write(spec / "model" / corner / "model_curve.txt", model_curve())
        for bench in ("ac", "noise", "psrr", "trim"):
            write(spec / bench / corner / "cells.spice", CELLS_EXTRACTED)
    time, waves = recovery_waves()
    write(spec / "recovery" / "ff_hot" / "recovery_waves.txt", recovery_text(time, waves))
    write(spec / "recovery" / "ff_hot" / "cells.spice", CELLS_EXTRACTED)
    return folder


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return make_run(tmp_path_factory.mktemp("run"))


def test_every_plot_is_written(run, tmp_path):
    assert plots.main(["--run", str(run), "--out", str(tmp_path)]) == 0
    for plot in plots.PLOTS:
        path = tmp_path / f"{plot}.png"
        print(f"{plot}: {path.stat().st_size} bytes")
        assert png_size(path) == (800, 500)
        assert path.stat().st_size < 100_000
    assert not list(tmp_path.glob(".*"))


def test_runs_are_searched_in_order(run, tmp_path):
    other = tmp_path / "other"
    write(other / "spec" / "model" / "tt" / "model_curve.txt", "# code fc_hz\n0 66\n")
    write(other / "spec" / "model" / "tt" / "cells.spice", CELLS_EXTRACTED)
    runs = plots.Runs([other, run])
    assert runs.find("model", "tt")[0] == other
    assert runs.find("model", "ff_hot")[0] == run
    out = tmp_path / "out"
    assert plots.main(["hp_corner", "--run", str(other), "--run", str(run), "--out", str(out)]) == 1
    assert not out.exists() or not list(out.iterdir())


def test_folder_without_spec_fails(tmp_path):
    with pytest.raises(InputError, match="no spec/"):
        plots.Runs([tmp_path])


@pytest.mark.parametrize("plot, bench, name", [
    ("hp_corner", "model", "model_curve.txt"),
    ("gain", "ac", "ac_response.txt"),
    ("recovery", "recovery", "recovery_waves.txt"),
])
def test_missing_input_writes_no_plot(plot, bench, name, tmp_path, capsys):
    folder = make_run(tmp_path / "run")
    corner = "ff_hot"
    (folder / "spec" / bench / corner / name).unlink()
    out = tmp_path / "out"
    assert plots.main([plot, "--run", str(folder), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"{bench}/{corner}/{name} not found" in error
    assert not (out / f"{plot}.png").exists()


def test_garbled_input_writes_no_plot(tmp_path, capsys):
    folder = make_run(tmp_path / "run")
    write(folder / "spec" / "model" / "ss_cold" / "model_curve.txt", model_curve(codes=range(20)))
    out = tmp_path / "out"
    assert plots.main(["gain", "hp_corner", "--run", str(folder), "--out", str(out)]) == 1
    print(capsys.readouterr().err)
    assert not out.exists() or not list(out.iterdir())


def test_unknown_plot_is_refused(run):
    with pytest.raises(SystemExit):
        plots.main(["bode", "--run", str(run)])
