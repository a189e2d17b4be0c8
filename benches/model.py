#!/usr/bin/env python3
"""Model bench: the channel's own search, the model's parameters from the same session, and
the model's search in Icarus on them, both read in normal mode."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# reads of the open-loop ramp after the hold ends, s
EARLY_READ = 2e-6
LATE_READ = 10e-6

VCM = 0.38

CODES = 32

# xp further than this from vcm in normal mode is a failed op, not leakage. The leakage row
# allows 0.2 mV at the output, and ngspice's transient op left xp 30 mV off.
XP_LIMIT = 1e-3

SOURCES = ("rtl/orpec_trim.sv", "rtl/orpec_model.sv", "benches/model_search.sv")


class BenchError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is not a number: {text!r}")
    return value


def read_code(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one {name}, found {len(found)}")
    code = number(found[0], name)
    if code != int(code) or not 0 <= code < CODES:
        raise BenchError(f"{name} {found[0]} is not a code")
    return int(code)


def read_log(text):
    """The channel's code, its normal-mode points and ac figures, the settle-state sweep, the
    latch's decisions and the open-loop runs from ngspice's log."""
    channel_code = read_code(text, "channel_code")

    normal = {}
    for match in re.finditer(r"^normal (\S+)(.*)$", text, re.MULTILINE):
        code = int(number(match[1], "normal-mode code"))
        words = match[2].split()
        if len(words) != 2:
            raise BenchError(f"normal-mode point at code {code} is not out and xp: {match[2].strip()!r}")
        out, xp = (number(word, f"normal-mode point at code {code}") for word in words)
        if abs(xp) > XP_LIMIT:
            raise BenchError(f"normal-mode op at code {code} left xp {1000 * xp:.3f} mV from vcm")
        if code in normal:
            raise BenchError(f"two normal-mode points at code {code}")
        normal[code] = out
    if channel_code not in normal:
        raise BenchError(f"no normal-mode point at the channel's code {channel_code}")

    ac = re.findall(r"^ac (\S+) (\S+) (\S+)\s*$", text, re.MULTILINE)
    if len(ac) != 1:
        raise BenchError(f"expected one ac line, found {len(ac)}")
    band = dict(zip(("gain", "f_low", "f_high"), (number(word, "ac figure") for word in ac[0])))

    sweep = {}
    for match in re.finditer(r"^settle (\S+) (\S+)\s*$", text, re.MULTILINE):
        code = int(number(match[1], "sweep code"))
        sweep[code] = number(match[2], f"offset at code {code}")
    if sorted(sweep) != list(range(CODES)):
        raise BenchError(f"the sweep holds {len(sweep)} of {CODES} codes")

    latch = {}
    for match in re.finditer(r"^latch (\S+) (\S+)\s*$", text, re.MULTILINE):
        code = int(number(match[1], "latch code"))
        latch[code] = number(match[2], f"latch decision at code {code}")
    if not latch:
        raise BenchError("the log holds no latch decision")

    open_loop = {}
    for match in re.finditer(r"^open_loop (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", text, re.MULTILINE):
        code = int(number(match[1], "open-loop code"))
        open_loop[code] = tuple(number(word, f"open-loop level at code {code}") for word in match.groups()[1:])
    if not {0, CODES - 1} <= set(open_loop) or len(open_loop) < 4:
        raise BenchError(f"open-loop runs at codes {sorted(open_loop)}; both ends and two more are needed")
    return channel_code, normal, band, sweep, latch, open_loop


def fit_line(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise BenchError("the open-loop runs near the crossing have one offset")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def leakage(channel_code, normal, vos):
    """Normal mode less the settle state, the mean over the codes on both sides of the channel's.

    The channel's own normal-mode point is left out, because agreement_mv compares the model
    with it. The codes lie symmetric about it, so a part that follows the offset cancels to
    first order and the mean keeps what every code shares. The model then agrees only if that
    part does not depend on the code and its own search ends where the channel's did.
    """
    below = [code for code in normal if code < channel_code]
    above = [code for code in normal if code > channel_code]
    if not below or not above:
        raise BenchError(f"normal-mode points at codes {sorted(normal)} leave no code on one side of {channel_code}")
    codes = below + above
    return sum(normal[code] - vos[code] for code in codes) / len(codes)


def parameters(channel_code, normal, band, sweep, latch, open_loop):
    """The model's parameters: its gain and band, offset table, leakage term, open-loop rate,
    search shift, latch offset and saturation levels."""
    vos = [sweep[code] for code in range(CODES)]
    if vos[0] <= vos[-1]:
        raise BenchError("the offset does not fall from code 0 to code 31")

    if not 0 < band["f_low"] < band["f_high"] or band["gain"] <= 0:
        raise BenchError(f"ac figures out of order: gain {band['gain']:.4g}, f_low {band['f_low']:.4g} Hz, f_high {band['f_high']:.4g} Hz")

    # cmp is 1 down to the latch's own offset and 0 below it
    if any(value not in (0, 1) for value in latch.values()):
        raise BenchError("a latch decision is neither 0 nor 1")
    ones = [code for code, value in latch.items() if value == 1]
    zeros = [code for code, value in latch.items() if value == 0]
    if not ones or not zeros:
        raise BenchError(f"the latch's offset lies outside the codes probed: {dict(sorted(latch.items()))}")
    last_one, first_zero = max(ones), min(zeros)
    if first_zero != last_one + 1:
        raise BenchError(f"the latch's decisions do not bracket one step: {dict(sorted(latch.items()))}")
    latch_offset = (vos[last_one] + vos[first_zero]) / 2

    # dout/dt = rate * (vos + search_shift) near the crossing, from the ramp between its reads.
    # What the ramp does not explain at the first read is the hold switch's kick, which acts on
    # the decision as the latch's offset does.
    slopes, kicks = [], []
    for code, (early, late, _, _) in open_loop.items():
        if code in (0, CODES - 1):
            continue
        slope = (late - early) / (LATE_READ - EARLY_READ)
        slopes.append((vos[code], slope))
        kicks.append(early - slope * EARLY_READ)
    rate, intercept = fit_line(slopes)
    if rate <= 0:
        raise BenchError(f"the open-loop ramp falls as the offset rises (rate {rate:.3g} 1/s)")
    search_shift = intercept / rate
    kick = sum(kicks) / len(kicks)

    out_high = open_loop[0][3]
    out_low = open_loop[CODES - 1][3]
    if not out_low < VCM < out_high:
        raise BenchError(f"saturation levels {out_low:.3f} and {out_high:.3f} V do not bracket vcm")

    values = dict(band)
    values |= {"rate": rate, "search_shift": search_shift, "out_low": out_low, "out_high": out_high, "latch_offset": latch_offset - kick}
    values["leakage"] = leakage(channel_code, normal, vos)
    values |= {f"vos_{code}": vos[code] for code in range(CODES)}
    return values


def write_parameters(path, values):
    lines = ["# model parameters, written by benches/model.py"]
    lines += [f"{name} {value:.9e}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def read_model(text):
    """The model's code and its output error in normal mode after its own search."""
    found = re.findall(r"^model_error_v\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one model_error_v, found {len(found)}")
    return read_code(text, "model_code"), number(found[0], "model_error_v")


def agreement_mv(model_error, channel_error):
    """Output error after trim in normal mode, model against transistors."""
    return 1000 * abs(model_error - channel_error)


def run(command, folder, log):
    with open(folder / log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / log).read_text()
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {folder / log}")
    return text


def spice_errors(text):
    return re.findall(r"(?im)^.*(?:\berror\b|timestep too small|simulation\(s\) aborted|no such vector).*$", text)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for name in ("header.spice", "cells.spice"):
            if not (folder / name).is_file():
                raise BenchError(f"{folder / name} is missing")
        deck = (ROOT / "benches/model.sp").read_text().replace("$ROOT", str(ROOT))
        (folder / "model.sp").write_text(deck)
        log = run(["ngspice", "-b", "model.sp"], folder, "model.log")
        if errors := spice_errors(log):
            raise BenchError(f"ngspice: {errors[0].strip()}")
        channel_code, normal, band, sweep, latch, open_loop = read_log(log)
        values = parameters(channel_code, normal, band, sweep, latch, open_loop)
        write_parameters(folder / "model.params", values)

        run(["iverilog", "-g2012", "-o", "model_search.vvp", *(str(ROOT / source) for source in SOURCES)], folder, "iverilog.log")
        model_code, model_error = read_model(run(["vvp", "-n", "model_search.vvp", f"+model_params={folder / 'model.params'}"], folder, "vvp.log"))
    except (OSError, BenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    channel_error = normal[channel_code]
    print(f"channel_code = {channel_code}")
    print(f"model_code = {model_code}")
    print(f"gain = {values['gain']:.4f}")
    print(f"f_low_hz = {values['f_low']:.4f}")
    print(f"f_high_khz = {values['f_high'] / 1e3:.3f}")
    print(f"leakage_mv = {1000 * values['leakage']:.4f}")
    print(f"latch_offset_mv = {1000 * values['latch_offset']:.4f}")
    print(f"search_shift_mv = {1000 * values['search_shift']:.4f}")
    print(f"rate_per_us = {values['rate'] / 1e6:.4f}")
    print(f"channel_error_mv = {1000 * channel_error:.4f}")
    print(f"model_error_mv = {1000 * model_error:.4f}")
    print(f"agreement_mv = {agreement_mv(model_error, channel_error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
