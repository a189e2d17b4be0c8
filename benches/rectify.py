#!/usr/bin/env python3
"""Steady DC shift at the output from the currents in the log of benches/rectify.sp."""

import math
import os
import pathlib
import re
import sys

NODES = ("xm", "xp")

FREQUENCIES = ("10hz", "100hz")

# out's DC in the second 10 Hz run, V
OFFSET = 2e-3

# The two averaging windows of one frequency must agree this well, or the run has not settled
SETTLED_MV = 0.05
SETTLED_SHARE = 0.2


class BenchError(Exception):
    pass


def figures(log):
    found = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)", log, re.MULTILINE):
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}")
        found[match.group(1)] = value
    return found


def curve(path):
    """Sweep of wrdata: offset in V, current pushed into the held node in A."""
    points = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"{path.name}: expected two columns, got {line!r}")
        points.append((float(words[0]), float(words[1])))
    if len(points) < 3:
        raise BenchError(f"{path.name}: {len(points)} points")
    return sorted(points)


def solve(points, current):
    """Offset at which the DC curve has moved by current from its value at zero offset."""
    offsets = [offset for offset, _ in points]
    if not offsets[0] < 0 < offsets[-1]:
        raise BenchError("the DC curve does not span zero offset")
    zero = interpolate(points, 0.0)
    target = zero + current
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if (y0 - target) * (y1 - target) <= 0 and y0 != y1:
            return x0 + (target - y0) * (x1 - x0) / (y1 - y0)
    raise BenchError(f"{current:.3g} A lies outside the DC curve")


def interpolate(points, offset):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= offset <= x1:
            return y0 + (offset - x0) * (y1 - y0) / (x1 - x0)
    raise BenchError(f"{offset} V lies outside the DC curve")


def at_xm(found, frequency, offset, window):
    """Average current pushed into xm and into xp, less its still part."""
    rectified = {}
    for node in NODES:
        name = f"avg_{node}_{frequency}_{offset}_{window}"
        still = f"still_{node}_fa"
        if name not in found or still not in found:
            raise BenchError(f"missing {name if name not in found else still}")
        rectified[node] = found[name] - 1e-15 * found[still]
    return rectified["xm"], rectified["xp"]


def shift_mv(found, xp_curve, frequency, window):
    # At DC the loop moves out until the feedback pseudo-resistor takes the rectified
    # current away from xm, and xp moves until its pseudo-resistor does the same there.
    # out follows xp at DC.
    xm, xp = at_xm(found, frequency, 0, window)
    higher, _ = at_xm(found, "10hz", 2, "b")
    slope = (higher - at_xm(found, "10hz", 0, "b")[0]) / OFFSET
    if slope <= 0:
        raise BenchError(f"the pseudo-resistor's slope under the swing is {slope:.3g} S")
    out = -xm / slope
    return 1000 * (out + solve(xp_curve, -xp))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text()
        found = figures(log)
        xp_curve = curve(folder / "rectify_dc_xp.txt")
        shifts = {}
        for frequency in FREQUENCIES:
            first = shift_mv(found, xp_curve, frequency, "a")
            last = shift_mv(found, xp_curve, frequency, "b")
            if abs(first - last) > SETTLED_MV + SETTLED_SHARE * abs(last):
                raise BenchError(f"not settled at {frequency}: {first:.4f} then {last:.4f} mV")
            shifts[frequency] = last
    except (OSError, BenchError, ValueError) as error:
        print(f"rectify: {error}", file=sys.stderr)
        return 1

    for frequency, value in shifts.items():
        print(f"shift_{frequency}_mv = {value:.6g}")
    print(f"rectified_shift_mv = {max(abs(value) for value in shifts.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
