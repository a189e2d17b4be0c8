#!/usr/bin/env python3
"""Output's return after the electrode step, from the wrdata of benches/recovery.sp."""

import math
import os
import pathlib
import sys

DATA = "recovery_out.txt"

BAND_MV = 1.5

# level before the step, mean over this window ending at the step, s
LEVEL_WINDOW = 0.1

# The run must go on this long after the step, so a return near the 10 s limit is seen
# with some of the band's stay after it.
RUN_AFTER = 12.0

# a drive that changes by less than this has no step in it, mV
STEP_MIN_MV = 1.0


class BenchError(Exception):
    pass


def read(path):
    """Rows of wrdata (time, out - vcm in mV, time, es_p - es_n in mV) as (time, out, drive)."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise BenchError(f"{path.name} line {number}: expected four columns, got {line!r}")
        try:
            time, out, time_again, drive = (float(word) for word in words)
        except ValueError:
            raise BenchError(f"{path.name} line {number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in (time, out, drive)):
            raise BenchError(f"{path.name} line {number}: not a finite number in {line!r}")
        if time_again != time:
            raise BenchError(f"{path.name} line {number}: the two time columns differ")
        if rows and time < rows[-1][0]:
            raise BenchError(f"{path.name} line {number}: time runs backwards")
        rows.append((time, out, drive))
    if len(rows) < 3:
        raise BenchError(f"{path.name}: {len(rows)} points")
    return rows


def step_time(rows):
    """Start of the drive's edge, the last point before the drive moves by 1 % of its step."""
    first, last = rows[0][2], rows[-1][2]
    if abs(last - first) < STEP_MIN_MV:
        raise BenchError(f"the drive moves by {last - first:.3g} mV, no step")
    for previous, row in zip(rows, rows[1:]):
        if abs(row[2] - first) > 0.01 * abs(last - first):
            return previous[0]
    raise BenchError("the drive never moves")


def at(rows, time):
    for (t0, v0, _), (t1, v1, _) in zip(rows, rows[1:]):
        if t0 <= time <= t1:
            if t1 == t0:
                return v0
            return v0 + (time - t0) * (v1 - v0) / (t1 - t0)
    raise BenchError(f"{time:.6g} s lies outside the run")


def mean(rows, start, end):
    """Mean of out over start to end, by the trapezoid rule on the run's own points."""
    if rows[0][0] > start:
        raise BenchError(f"the run starts at {rows[0][0]:.6g} s, after the level's window at {start:.6g} s")
    points = [(start, at(rows, start))]
    points += [(time, out) for time, out, _ in rows if start < time < end]
    points.append((end, at(rows, end)))
    area = sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def recovery(rows):
    """Level before the step, peak excursion after it and the time it takes to return, in mV and s."""
    step = step_time(rows)
    if rows[-1][0] < step + RUN_AFTER - 1e-9:
        raise BenchError(f"the run ends {rows[-1][0] - step:.6g} s after the step, short of {RUN_AFTER:g} s")
    level = mean(rows, step - LEVEL_WINDOW, step)

    after = [(time, out - level) for time, out, _ in rows if time > step]
    peak = max((deviation for _, deviation in after), key=abs)
    outside = [index for index, (_, deviation) in enumerate(after) if abs(deviation) > BAND_MV]
    if not outside:
        raise BenchError(f"out never leaves the band, peak {peak:.4g} mV: the step did not reach it")
    last = outside[-1]
    if last == len(after) - 1:
        raise BenchError(f"out is still {after[-1][1]:.4g} mV from its level at the end of the run")

    # back into the band on the side it left from, between the last point out and the next
    (t0, v0), (t1, v1) = after[last], after[last + 1]
    edge = math.copysign(BAND_MV, v0)
    back = t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return level, peak, back - step


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        level, peak, seconds = recovery(read(folder / DATA))
    except (OSError, BenchError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1

    print(f"level_mv = {level:.6g}")
    print(f"peak_excursion_mv = {peak:.6g}")
    print(f"recovery_s = {seconds:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
