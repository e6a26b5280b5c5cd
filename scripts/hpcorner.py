#!/usr/bin/env python3
"""High-pass corner of a measured frequency response."""
import argparse
import math
import sys

import numpy as np

MIDBAND_HZ = 1e3
CORNER_DB = -3.0
MIN_POINTS = 4


class ResponseError(ValueError):
    """The response cannot give a high-pass corner."""


def _clean(freq, mag):
    try:
        freq = np.asarray(freq, dtype=float).ravel()
        mag = np.asarray(mag, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise ResponseError(f"response is not numeric: {error}") from None
    if freq.size != mag.size:
        raise ResponseError(f"{freq.size} frequencies but {mag.size} magnitudes")
    if freq.size < MIN_POINTS:
        raise ResponseError(f"response has {freq.size} points, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(mag))):
        raise ResponseError("response holds NaN or infinite values")
    if np.any(freq <= 0):
        raise ResponseError("frequencies must be positive")
    if np.any(mag <= 0):
        raise ResponseError("magnitudes must be positive (give |H|, not dB)")

    # sort, so that either edge order reads the same
    order = np.argsort(freq, kind="stable")
    freq, mag = freq[order], mag[order]
    if np.any(np.diff(freq) == 0):
        raise ResponseError("frequencies repeat")
    return freq, mag


def _db_at(log_freq, db, target_log_freq):
    if not log_freq[0] <= target_log_freq <= log_freq[-1]:
        raise ResponseError(f"midband {10 ** target_log_freq:g} Hz lies outside the sweep "
                            f"({10 ** log_freq[0]:g} to {10 ** log_freq[-1]:g} Hz)")
    return float(np.interp(target_log_freq, log_freq, db))


def highpass_corner(freq, mag, midband_hz=MIDBAND_HZ):
    """Return the -3 dB high-pass corner in Hz, relative to |H| at midband_hz.

    The response is searched downwards from the midband frequency, and the first crossing of
    -3 dB is interpolated linearly in dB against log frequency. A response that stays above
    -3 dB below the midband (a low-pass, or a sweep that stops too early) raises ResponseError.
    """
    freq, mag = _clean(freq, mag)
    log_freq = np.log10(freq)
    db = 20 * np.log10(mag)
    relative = db - _db_at(log_freq, db, math.log10(midband_hz))

    # walk down from the midband to the first point below -3 dB
    below = freq < midband_hz
    log_freq = np.append(log_freq[below], math.log10(midband_hz))
    relative = np.append(relative[below], 0.0)
    for index in range(log_freq.size - 1, 0, -1):
        upper, lower = relative[index], relative[index - 1]
        if upper > CORNER_DB >= lower:
            fraction = (CORNER_DB - lower) / (upper - lower)
            return float(10 ** (log_freq[index - 1] + fraction * (log_freq[index] - log_freq[index - 1])))
    raise ResponseError(f"response never falls {-CORNER_DB:g} dB below its {midband_hz:g} Hz value "
                        f"between {freq[0]:g} Hz and {midband_hz:g} Hz")


def read_response(path):
    """Read frequency and |H| from the first two numeric columns of a text file."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith(("#", "*")):
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ResponseError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if len(values) < 2:
                raise ResponseError(f"{path}:{number}: needs a frequency and a magnitude")
            rows.append(values[:2])
    if not rows:
        raise ResponseError(f"{path}: no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("response", help="text file with columns frequency (Hz) and |H|")
    parser.add_argument("--db", action="store_true", help="the second column is in dB")
    parser.add_argument("--midband", type=float, default=MIDBAND_HZ, help="reference frequency in Hz")
    args = parser.parse_args()
    try:
        freq, mag = read_response(args.response)
        if args.db:
            mag = 10 ** (mag / 20)
        corner = highpass_corner(freq, mag, args.midband)
    except (OSError, ResponseError) as error:
        print(f"hpcorner: {error}", file=sys.stderr)
        return 1
    print(f"fc_hz = {corner:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
