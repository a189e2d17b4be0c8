#!/usr/bin/env python3
"""Shift of the closed channel under a tone: window means of a run with the tone less those
of the same run without it, from the two run logs of benches/rectify_long.sp."""

import argparse
import math
import re
import sys

WINDOWS = 7
LIMIT_MV = 0.5
WINDOW = re.compile(r"^window at (\S+) s: (\S+) mV\s*$")


class LogError(Exception):
    pass


def windows(path):
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise LogError(f"cannot read {path}: {error.strerror}") from None

    means = []
    for line in text.splitlines():
        if line.startswith("window at"):
            match = WINDOW.match(line)
            if not match:
                raise LogError(f"{path}: unparsed line: {line}")
            try:
                start, mean = float(match.group(1)), float(match.group(2))
            except ValueError:
                raise LogError(f"{path}: unparsed line: {line}") from None
            if not (math.isfinite(start) and math.isfinite(mean)):
                raise LogError(f"{path}: not a number: {line}")
            means.append((start, mean))
    if len(means) != WINDOWS:
        raise LogError(f"{path}: {len(means)} windows, expected {WINDOWS}")
    return means


def shifts(tone_log, quiet_log):
    tone = windows(tone_log)
    quiet = windows(quiet_log)
    result = []
    for (start, with_tone), (quiet_start, without) in zip(tone, quiet):
        if abs(start - quiet_start) > 1e-9:
            raise LogError(f"windows differ: {start} s with the tone, {quiet_start} s without")
        result.append((start, with_tone - without))
    return result


def main(arguments):
    parser = argparse.ArgumentParser(description="closed channel's shift under a tone")
    parser.add_argument("tone_log")
    parser.add_argument("quiet_log")
    options = parser.parse_args(arguments)

    try:
        result = shifts(options.tone_log, options.quiet_log)
    except LogError as error:
        print(f"rectify_long.py: {error}")
        return 2

    for start, shift in result:
        print(f"shift at {start:g} s: {shift:+.4f} mV")
    last = abs(result[-1][1])
    print(f"shift_long_mv = {last:.4f}")
    return 0 if last <= LIMIT_MV else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
