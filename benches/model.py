#!/usr/bin/env python3
"""Model bench: the channel's own search, the model's parameters from the same session, and
the model's search in Icarus on them."""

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

# normal-mode figures, which do not bear on the search, typed in from the ac bench on the
# extracted core in the clean-clone CI run of this tree
NORMAL_MODE = {
    "typical": {"gain": 99.65, "f_low": 0.0047, "f_high": 21.8e3},
    "slow": {"gain": 99.54, "f_low": 0.0003, "f_high": 22.7e3},
    "fast": {"gain": 99.31, "f_low": 0.25, "f_high": 19.4e3},
}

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
    """The channel's code, the settle-state sweep, the latch's decisions and the open-loop runs
    from ngspice's log."""
    channel_code = read_code(text, "channel_code")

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
    return channel_code, sweep, latch, open_loop


def fit_line(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise BenchError("the open-loop runs near the crossing have one offset")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def parameters(sweep, latch, open_loop, corner):
    """The model's parameters: its offset table, open-loop rate, search shift, latch offset and
    saturation levels."""
    vos = [sweep[code] for code in range(CODES)]
    if vos[0] <= vos[-1]:
        raise BenchError("the offset does not fall from code 0 to code 31")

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

    if corner not in NORMAL_MODE:
        raise BenchError(f"no normal-mode figures for corner {corner!r}")
    values = dict(NORMAL_MODE[corner])
    values |= {"rate": rate, "search_shift": search_shift, "out_low": out_low, "out_high": out_high, "latch_offset": latch_offset - kick}
    values |= {f"vos_{code}": vos[code] for code in range(CODES)}
    return values


def write_parameters(path, values):
    lines = ["# model parameters, written by benches/model.py"]
    lines += [f"{name} {value:.9e}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def read_model(text):
    return read_code(text, "model_code")


def agreement_mv(vos, channel_code, model_code):
    """Output error after trim, model against transistors, both read in the settle state."""
    return 1000 * abs(vos[model_code] - vos[channel_code])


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
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        for name in ("header.spice", "cells.spice"):
            if not (folder / name).is_file():
                raise BenchError(f"{folder / name} is missing")
        deck = (ROOT / "benches/model.sp").read_text().replace("$ROOT", str(ROOT))
        (folder / "model.sp").write_text(deck)
        log = run(["ngspice", "-b", "model.sp"], folder, "model.log")
        if errors := spice_errors(log):
            raise BenchError(f"ngspice: {errors[0].strip()}")
        channel_code, sweep, latch, open_loop = read_log(log)
        values = parameters(sweep, latch, open_loop, corner)
        write_parameters(folder / "model.params", values)

        run(["iverilog", "-g2012", "-o", "model_search.vvp", *(str(ROOT / source) for source in SOURCES)], folder, "iverilog.log")
        model_code = read_model(run(["vvp", "-n", "model_search.vvp", f"+model_params={folder / 'model.params'}"], folder, "vvp.log"))
    except (OSError, BenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    vos = [sweep[code] for code in range(CODES)]
    print(f"channel_code = {channel_code}")
    print(f"model_code = {model_code}")
    print(f"latch_offset_mv = {1000 * values['latch_offset']:.4f}")
    print(f"search_shift_mv = {1000 * values['search_shift']:.4f}")
    print(f"rate_per_us = {values['rate'] / 1e6:.4f}")
    print(f"agreement_mv = {agreement_mv(vos, channel_code, model_code):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
