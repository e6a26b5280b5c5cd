#!/usr/bin/env python3
"""Datasheet plots from sign-off runs."""
import argparse
import math
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_RUN = ROOT / "build" / "signoff" / "shoal_front"
DEFAULT_OUT = ROOT / "doc" / "plots"
LIMITS = ROOT / "signoff" / "shoal_front.limits.toml"

PLOTS = ["gain", "noise", "psrr", "hp_corner", "recovery"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE_INCHES = (8.0, 5.0)
DPI = 100
BAND_HZ = (100.0, 5e3)

# vectors of scripts/recovery.py's wrdata, each after its own time column
RECOVERY_WAVES = ["outp", "x", "top", "pad", "ref", "rst", "ser"]
# the recovery bench's own window for the pre-pulse level, and its check after S_ser closes
PRE_PULSE_S = 0.2e-3
CHECK_DELAY_S = 1e-3
RECOVERY_MARGIN_S = 0.2e-3

MODEL_HEADER = "# code fc_hz"
CODES = 32
TRIM_FIGURES = ["fc_code0_hz", "fc_code16_hz", "fc_code31_hz", "code", "fc_trimmed_hz"]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
EXTRACTED_LINE = re.compile(r"^\* (\w+), extracted by ")
CELLS_TITLE = "* The cells of bench "


class InputError(Exception):
    """An input file is missing or cannot be read as expected."""


# Readers
def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} not found")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: {error}") from None


def read_columns(path, count, minimum=2):
    """Rows of count finite numbers, as from ngspice's wrdata."""
    text_of(path)
    try:
        return np.array(block_bench.read_columns(path, count, minimum))
    except (OSError, ValueError) as error:
        raise InputError(str(error)) from None


def sweep_of(path, freq):
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise InputError(f"{path}: frequencies are not positive and increasing")
    return freq


def read_ac(path):
    """Frequency and complex response of v(xdut.outp), from benches/ac.sp."""
    data = read_columns(path, 3)
    return sweep_of(path, data[:, 0]), data[:, 1] + 1j * data[:, 2]


def gain_phase(response):
    """Gain in dB and phase in degrees, unwrapped from the first point."""
    return 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))


def read_noise(path):
    """Frequency and input-referred density in V/sqrt(Hz), from benches/noise.sp."""
    data = read_columns(path, 2)
    if np.any(data[:, 1] <= 0):
        raise InputError(f"{path}: noise density that is not positive")
    return sweep_of(path, data[:, 0]), data[:, 1]


def read_psrr(path):
    """Frequency and input-referred supply rejection in dB, from benches/psrr.sp."""
    data = read_columns(path, 2)
    return sweep_of(path, data[:, 0]), data[:, 1]


def read_model_curve(path):
    """Codes 0 to 31 and the model's high-pass corner in Hz."""
    lines = [line.strip() for line in text_of(path).splitlines() if line.strip()]
    if not lines or " ".join(lines[0].split()) != MODEL_HEADER:
        raise InputError(f"{path}: first line is not {MODEL_HEADER!r}")
    rows = []
    for line in lines[1:]:
        words = line.split()
        try:
            code, corner = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise InputError(f"{path}: not a row 'code fc_hz': {line[:60]!r}") from None
        if len(words) != 2 or not math.isfinite(corner) or corner <= 0:
            raise InputError(f"{path}: not a row 'code fc_hz' with a positive corner: {line[:60]!r}")
        rows.append((code, corner))
    codes = sorted(code for code, _ in rows)
    if codes != list(range(CODES)):
        raise InputError(f"{path}: {len(rows)} rows, expected codes 0 to {CODES - 1} once each")
    rows.sort()
    return np.array([code for code, _ in rows]), np.array([corner for _, corner in rows])


def read_figures(path, names):
    """Figures printed as 'name = value' in a bench's log; each wanted name exactly once."""
    found = {}
    for line in text_of(path).splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise InputError(f"{path}: {name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise InputError(f"{path}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{path}: {name} = {word!r} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return found


def read_recovery(path):
    """Time and the waves of scripts/recovery.py, by name."""
    data = read_columns(path, 2 * len(RECOVERY_WAVES), minimum=10)
    time = data[:, 0]
    if any(np.any(data[:, 2 * index] != time) for index in range(len(RECOVERY_WAVES))):
        raise InputError(f"{path}: the time columns differ")
    if np.any(np.diff(time) < 0):
        raise InputError(f"{path}: time runs backwards")
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(RECOVERY_WAVES)}
    return time, waves


def read_source(folder):
    """Which blocks a run simulated from their extracted layout, from its cells.spice."""
    path = Path(folder) / "cells.spice"
    lines = text_of(path).splitlines()
    if not lines or not lines[0].startswith(CELLS_TITLE):
        raise InputError(f"{path}: first line is not {CELLS_TITLE.strip()!r}")
    extracted = [match.group(1) for line in lines if (match := EXTRACTED_LINE.match(line))]
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted, other blocks from the schematic"


def read_limits(path=LIMITS):
    """Corners and rows of the locked limits file."""
    try:
        limits = tomllib.loads(text_of(path))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    rows = {row["name"]: row for row in limits.get("spec", [])}
    for name in ("gain", "psrr", "hp_corner"):
        if name not in rows:
            raise InputError(f"{path}: no row {name}")
    return corners, rows


# Edges and levels
def crossings(time, wave, level, rising):
    """Times at which wave crosses level, interpolated."""
    above = wave > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    steps = [step for step in steps if above[step + 1] == rising]
    return [time[step] + (level - wave[step]) * (time[step + 1] - time[step]) / (wave[step + 1] - wave[step])
            for step in steps]


def average(time, wave, start, stop):
    """Time-weighted average over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise InputError(f"fewer than two points between {start * 1e3:g} and {stop * 1e3:g} ms")
    t, v = time[inside], wave[inside]
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (t[-1] - t[0]))


def recovery_events(time, waves, vdd):
    """Start and end of blanking, the pre-pulse level of OUTP and the check time."""
    half = vdd / 2
    opened = crossings(time, waves["ser"], half, rising=False)
    if not opened:
        raise InputError("S_ser never opens, so the waves hold no pulse")
    start = opened[-1]
    ends = [edge for edge in crossings(time, waves["rst"], half, rising=False) if edge > start]
    if not ends:
        raise InputError("S_rst never opens after the pulse")
    end = ends[-1]
    reclosed = [edge for edge in crossings(time, waves["ser"], half, rising=True) if edge > start]
    if not reclosed or reclosed[0] > end:
        raise InputError("S_ser does not close before S_rst opens")
    check = reclosed[0] + CHECK_DELAY_S
    if check > time[-1]:
        raise InputError(f"the waves stop at {time[-1] * 1e3:g} ms, before the check at {check * 1e3:g} ms")
    return {"start": start, "reclosed": reclosed[0], "end": end, "check": check,
            "pre": average(time, waves["outp"], start - PRE_PULSE_S, start)}


# Inputs of each plot
class Runs:
    """Run folders, searched in order for a bench at a corner."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]
        for folder in self.folders:
            if not (folder / "spec").is_dir():
                raise InputError(f"{folder} is not a sign-off run's folder (it has no spec/)")

    def find(self, bench, corner):
        for folder in self.folders:
            if (folder / "spec" / bench / corner).is_dir():
                return folder, folder / "spec" / bench / corner
        raise InputError(f"no run of {bench} at {corner} in {', '.join(map(shown, self.folders))}")


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def per_corner(runs, bench, corners, name, reader):
    """Each corner's file, and the run and the bench's folder that it came from."""
    data, origins = {}, {}
    for corner in corners:
        run, folder = runs.find(bench, corner)
        print(f"plots: reading {shown(folder / name)}", flush=True)
        data[corner] = reader(folder / name)
        origins[corner] = (run, folder)
    return data, origins


def origin_text(origins, what="runs"):
    folders = list(dict.fromkeys(shown(run) for run, _ in origins.values()))
    sources = {corner: read_source(folder) for corner, (_, folder) in origins.items()}
    if len(set(sources.values())) == 1:
        source = next(iter(sources.values()))
    else:
        source = "; ".join(f"{corner} {text}" for corner, text in sources.items())
    return f"{what.capitalize()} {', '.join(folders)} ({source})."


def read_trim(path):
    return read_figures(path, TRIM_FIGURES)


def load(plot, runs, corners, settings, recovery_corner):
    """The data of one plot, and the origin of each corner's data."""
    if plot == "gain":
        return per_corner(runs, "ac", corners, "ac_response.txt", read_ac)
    if plot == "noise":
        return per_corner(runs, "noise", corners, "noise_density.txt", read_noise)
    if plot == "psrr":
        return per_corner(runs, "psrr", corners, "psrr_response.txt", read_psrr)
    if plot == "hp_corner":
        models, model_origins = per_corner(runs, "model", corners, "model_curve.txt", read_model_curve)
        trims, origins = per_corner(runs, "trim", corners, "command.log", read_trim)
        model_folders = list(dict.fromkeys(shown(run) for run, _ in model_origins.values()))
        return {"models": models, "trims": trims, "model_folders": model_folders}, origins
    if plot == "recovery":
        data, origins = per_corner(runs, "recovery", [recovery_corner], "recovery_waves.txt", read_recovery)
        time, waves = data[recovery_corner]
        try:
            events = recovery_events(time, waves, settings[recovery_corner]["vdd"])
        except InputError as error:
            raise InputError(f"{shown(origins[recovery_corner][1] / 'recovery_waves.txt')}: {error}") from None
        return (time, waves, events), origins
    raise ValueError(f"unknown plot {plot}")


# Drawing
def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    fig, axes = pyplot.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    return fig, [row[0] for row in axes]


def plain_ticks(axis, minor=False):
    from matplotlib.ticker import ScalarFormatter
    axis.set_major_formatter(ScalarFormatter())
    if minor:
        axis.set_minor_formatter(ScalarFormatter())


def caption(fig, text):
    fig.text(0.01, 0.01, "\n".join(textwrap.wrap(text, 145)), fontsize=7, va="bottom", ha="left")


def draw_gain(data, limits_rows):
    fig, (top, bottom) = figure(2)
    for corner, (freq, response) in data.items():
        gain, phase = gain_phase(response)
        top.semilogx(freq, gain, color=COLOURS.get(corner), label=corner)
        bottom.semilogx(freq, phase, color=COLOURS.get(corner), label=corner)
    for axis in (top, bottom):
        axis.axvspan(*BAND_HZ, color="0.93", zorder=0)
        axis.grid(True, which="both", alpha=0.3)
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    plain_ticks(bottom.xaxis)
    top.legend(loc="lower center")
    top.set_title("Preamplifier response, PAD to OUTP")
    return fig, "The recording band, 100 Hz to 5 kHz, is shaded."


def draw_noise(data, limits_rows):
    fig, (axis,) = figure()
    for corner, (freq, density) in data.items():
        axis.loglog(freq, density * 1e9, color=COLOURS.get(corner), label=corner)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(r"noise density (nV/$\sqrt{\mathrm{Hz}}$)")
    plain_ticks(axis.xaxis)
    plain_ticks(axis.yaxis, minor=True)
    axis.legend()
    axis.set_title("Input-referred noise density, tissue to OUTP, with the electrode")
    return fig, ""


def draw_psrr(data, limits_rows):
    fig, (axis,) = figure()
    for corner, (freq, rejection) in data.items():
        axis.semilogx(freq, rejection, color=COLOURS.get(corner), label=corner)
    limit = limits_rows["psrr"]["min"]
    axis.hlines(limit, *BAND_HZ, colors="k", linestyles="--", label=f"limit, {limit:g} dB over 100 Hz to 5 kHz")
    axis.grid(True, which="both", alpha=0.3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    plain_ticks(axis.xaxis)
    axis.legend()
    axis.set_title("Input-referred supply rejection, PAD to OUTP over VDD to OUTP, 50 Ohm source at PAD")
    return fig, ""


def draw_hp_corner(data, limits_rows):
    from matplotlib.lines import Line2D
    fig, (axis,) = figure()
    window = limits_rows["hp_corner"]
    axis.axhspan(window["min"], window["max"], color="0.92", zorder=0)
    for corner, (codes, corners) in data["models"].items():
        colour = COLOURS.get(corner)
        axis.plot(codes, corners, color=colour)
        trim = data["trims"][corner]
        axis.plot([0, 16, 31], [trim["fc_code0_hz"], trim["fc_code16_hz"], trim["fc_code31_hz"]],
                  "o", color=colour)
        axis.plot([trim["code"]], [trim["fc_trimmed_hz"]], "*", markersize=13, color=colour,
                  markeredgecolor="k")
    handles = [Line2D([], [], color=COLOURS.get(corner), label=corner) for corner in data["models"]]
    handles += [Line2D([], [], color="k", label="model, 1.2 V and 27 C"),
                Line2D([], [], color="k", marker="o", linestyle="", label="transistors, 1.2 V and 27 C"),
                Line2D([], [], color="k", marker="*", markersize=11, linestyle="",
                       label="transistors after trim, at the corner's supply and temperature")]
    axis.legend(handles=handles, loc="upper left", fontsize=8)
    axis.set_xlim(-0.5, CODES - 0.5)
    axis.grid(True, alpha=0.3)
    axis.set_xlabel("trim code")
    axis.set_ylabel("high-pass corner (Hz)")
    axis.set_title("High-pass corner against trim code")
    note = (f"The window of {window['min']:g} to {window['max']:g} Hz after trim is shaded. "
            f"Lines: the model, from {', '.join(data['model_folders'])} (spec/model). "
            f"Points: the trim bench.")
    return fig, note


def draw_recovery(data, limits_rows):
    fig, (axis,) = figure()
    time, waves, events = data
    shown_part = (time >= events["start"] - RECOVERY_MARGIN_S) & (time <= events["check"] + RECOVERY_MARGIN_S)
    axis.axvspan(events["start"] * 1e3, events["reclosed"] * 1e3, color="0.85", zorder=0, label="BLANK")
    axis.axvspan(events["reclosed"] * 1e3, events["end"] * 1e3, color="0.93", zorder=0, label="RECONNECT")
    offset_mv = (waves["outp"] - events["pre"]) * 1e3
    axis.plot(time[shown_part] * 1e3, offset_mv[shown_part], color=COLOURS.get("ff_hot", "k"), label="OUTP")
    check_mv = float(np.interp(events["check"], time, offset_mv))
    floor = 10 ** (limits_rows["gain"]["min"] / 20)
    axis.plot([events["check"] * 1e3], [check_mv], "ko")
    axis.annotate(f"{check_mv:.2f} mV at OUTP 1 ms after blanking\n"
                  f"({abs(check_mv) / floor * 1e3:.1f} uV at the input for a gain of {floor:.2f})",
                  (events["check"] * 1e3, check_mv), xytext=(-10, 30), textcoords="offset points",
                  ha="right", fontsize=8, arrowprops={"arrowstyle": "-", "color": "0.4"})
    axis.grid(True, alpha=0.3)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("OUTP less its pre-pulse level (mV)")
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title("Recovery after a stimulation pulse at OUTP")
    note = f"OUTP less its average over the {PRE_PULSE_S * 1e3:g} ms before S_ser opens."
    return fig, note


DRAW = {"gain": draw_gain, "noise": draw_noise, "psrr": draw_psrr, "hp_corner": draw_hp_corner,
        "recovery": draw_recovery}


def save(fig, path):
    """Write the PNG under a temporary name first, so that a failure leaves no partial file."""
    from matplotlib import pyplot
    partial = path.with_name(f".{path.name}.partial")
    try:
        fig.savefig(partial, format="png", dpi=DPI, metadata={"Software": None})
        os.replace(partial, path)
    finally:
        pyplot.close(fig)
        partial.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--run", action="append", type=Path,
                        help=f"a sign-off run's folder; several are searched in order for each bench and corner "
                             f"(default {shown(DEFAULT_RUN)})")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help=f"folder for the PNGs (default {shown(DEFAULT_OUT)})")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the corners and rows")
    parser.add_argument("--recovery-corner", default="ff_hot")
    args = parser.parse_args(argv)
    unknown = [plot for plot in args.plots if plot not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    chosen = args.plots or PLOTS

    # read every input before drawing
    try:
        settings, rows = read_limits(args.limits)
        corners = [name for name in COLOURS if name in settings]
        if len(corners) != len(COLOURS):
            raise InputError(f"{args.limits}: the corners {', '.join(COLOURS)} are not all there")
        if args.recovery_corner not in settings:
            raise InputError(f"{args.limits}: no corner {args.recovery_corner}")
        runs = Runs(args.run or [DEFAULT_RUN])
        loaded = {plot: load(plot, runs, corners, settings, args.recovery_corner) for plot in chosen}
        captions = {plot: origin_text(loaded[plot][1], "trim runs" if plot == "hp_corner" else "runs")
                    for plot in chosen}
    except InputError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1

    # draw and write
    args.out.mkdir(parents=True, exist_ok=True)
    for plot in chosen:
        fig, note = DRAW[plot](loaded[plot][0], rows)
        caption(fig, " ".join(part for part in (captions[plot], note) if part))
        fig.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.2)
        path = args.out / f"{plot}.png"
        save(fig, path)
        print(f"plots: wrote {shown(path)} ({path.stat().st_size / 1024:.0f} kB)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
