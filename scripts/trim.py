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

    def __init__(self, deck, workdir):
        self.count = 0
        self.transcript = open(Path(workdir) / "trim_ngspice.log", "w")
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


DECK = """\
High-pass trim bench
.include {header}
.include {netlist}
.include {root}/cells/preamp.sp
.include {root}/cells/afe.sp

.param vsup={vsup} code={code}
.param b0={{floor(code/1)-2*floor(code/2)}}
.param b1={{floor(code/2)-2*floor(code/4)}}
.param b2={{floor(code/4)-2*floor(code/8)}}
.param b3={{floor(code/8)-2*floor(code/16)}}
.param b4={{floor(code/16)-2*floor(code/32)}}

* supply, bias and trim bits
VSUP vsup 0 DC {{vsup}}
RSUP vsup vdd 1
IBIAS 0 ibias DC 1u
ET0 t0 0 vdd 0 {{b0}}
ET1 t1 0 vdd 0 {{b1}}
ET2 t2 0 vdd 0 {{b2}}
ET3 t3 0 vdd 0 {{b3}}
ET4 t4 0 vdd 0 {{b4}}

* pad source returned to REF
VSIG src ref DC 0 AC 1
RSIG src pad 50

* recording: SER and RST_B at VDD, RST, SER_B and FAST at VSS, SEL at VDD
XDUT pad out ref ibias vdd 0 0 vdd 0 vdd t0 t1 t2 t3 t4 vdd 0 afe
XBUS out 0 cap_cmim w=44.7u l=44.7u

.include {root}/benches/afe_nodeset.inc
.end
"""


class Bench:
    """The afe on transistors, driven through one ngspice run."""

    def __init__(self, workdir, header, netlist, root, log):
        self.workdir = Path(workdir)
        self.log = log
        deck = self.workdir / "trim.sp"
        deck.write_text(DECK.format(header=header, netlist=netlist, root=root, vsup=TRIM_VDD, code=NOMINAL_CODE))
        self.spice = Ngspice(deck, self.workdir)
        self.state = None

    def set(self, code, vsup, temp):
        if self.state == (code, vsup, temp):
            return
        self.spice.run([f"alterparam code={code}", f"alterparam vsup={vsup}", "reset", f"option temp={temp}"])
        self.state = (code, vsup, temp)

    def analyse(self, commands):
        # A failed operating point falls back to a short transient one, which leaves the picoamp
        # nodes unsettled, so it is retried once with finer stepping and otherwise counted as a failure.
        lines = self.spice.run(commands)
        if any("Transient op started" in line for line in lines):
            self.log("operating point fell back to a transient one, retrying with finer stepping")
            self.spice.run(["option gminsteps=100 srcsteps=100"])
            lines = self.spice.run(commands)
            self.spice.run(["option gminsteps=10 srcsteps=10"])
            if any("Transient op started" in line for line in lines):
                raise SimulationError("no DC operating point")
        return lines

    def ratio(self, code):
        self.set(code, TRIM_VDD, TRIM_TEMP)
        values = self.spice.figures(self.analyse([
            f"ac dec 1 {TARGET_HZ:g} {MIDBAND_HZ:g}",
            "let hp_mag = mag(v(xdut.outp))",
            "let hp_low = hp_mag[0]",
            "let hp_mid = hp_mag[1]",
            'echo "hp_low = $&hp_low"',
            'echo "hp_mid = $&hp_mid"',
            "destroy all",
        ]))
        if "hp_low" not in values or "hp_mid" not in values:
            raise SimulationError(f"no magnitudes at code {code}")
        return values["hp_low"] / values["hp_mid"]

    def corner(self, code, vsup, temp):
        self.set(code, vsup, temp)
        path = self.workdir / f"trim_sweep_{code}_{vsup:g}v_{temp:g}c.txt"
        self.analyse(["ac dec 20 1 100k", f"wrdata {path} mag(v(xdut.outp))", "destroy all"])
        try:
            freq, mag = read_response(path)
            return highpass_corner(freq, mag, MIDBAND_HZ)
        except (OSError, ResponseError) as error:
            raise SimulationError(f"corner at code {code}: {error}") from None

    def close(self):
        self.spice.close()


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"trim: {', '.join(missing)} not set; run this as a signoff command bench")
    return {name: os.environ[name] for name in names}


def main():
    env = environment()
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    root = Path(__file__).resolve().parents[1]

    def log(message):
        print(f"trim: {message}", file=sys.stderr, flush=True)

    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, search at {TRIM_VDD:g} V and {TRIM_TEMP:g} C, "
        f"target ratio {TARGET_RATIO:.4f}")
    bench = None
    try:
        bench = Bench(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], root, log)

        # search at 27 C and 1.2 V
        try:
            code = search_code(bench.ratio, log=log)
        except TrimRangeError as error:
            log(f"out of range, code held at {error.code}: {error}")
            code = error.code

        # corners along the way
        figures = {}
        for reference in (0, 16, 31):
            figures[f"fc_code{reference}_hz"] = bench.corner(reference, TRIM_VDD, TRIM_TEMP)

        # hold the code at the corner's own supply and temperature
        figures["fc_untrimmed_hz"] = bench.corner(NOMINAL_CODE, vdd, temp)
        figures["code"] = code
        figures["fc_trimmed_hz"] = bench.corner(code, vdd, temp)
    except (SimulationError, MonotonicityError, ValueError) as error:
        log(f"failed: {error}")
        return 1
    finally:
        if bench:
            bench.close()

    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
