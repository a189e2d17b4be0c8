#!/usr/bin/env python3
"""The datasheet's plots, drawn from the plot runs in build/plots and the model's ECG run."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "doc/plots/plots.toml"
CORNERS = ("typical", "slow", "fast")
ECG_WAVE = "build/ecg/ecg_wave.txt"


def read_columns(path):
    """Columns of a wrdata file, or of any whitespace table with '#' comment lines."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from None
        if len(rows[-1]) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(rows[-1])} columns, expected {len(rows[0])}")
    if len(rows) < 2:
        raise ValueError(f"{path}: no data")
    return [list(column) for column in zip(*rows)]


def read_vectors(path, count):
    """The scale and count vectors of a wrdata file, which repeats the scale before every vector."""
    columns = read_columns(path)
    if len(columns) != 2 * count:
        raise ValueError(f"{path}: {len(columns)} columns, expected {2 * count}")
    return columns[0], [columns[2 * k + 1] for k in range(count)]


def netlist_source(text, name):
    """'extracted core' or 'schematic', from the line signoff sim prints about its netlists."""
    found = re.findall(r"(?m)^Not a sign-off\. Schematic of ([^;]+);", text)
    if len(found) != 1:
        raise ValueError(f"{name}: no 'Schematic of' line from signoff sim")
    cells = [cell.strip() for cell in found[0].split(",")]
    return "schematic" if "core" in cells else "extracted core"


class Runs:
    def __init__(self, build):
        self.build = Path(build)

    def data(self, bench, corner):
        return self.build / f"{bench}_{corner}" / "spec" / bench / corner / f"{bench}.data"

    def source(self, bench, corner):
        log = self.build / f"{bench}_{corner}.txt"
        return netlist_source(log.read_text(), log)

    def caption(self, bench, corner):
        return (f"signoff sim {CONFIG} {bench} --corner {corner}, "
                f"{self.source(bench, corner)}, no mismatch")


RUNS = (("plot_ac", "typical", 1), ("plot_ac", "slow", 1), ("plot_ac", "fast", 1),
        ("plot_noise", "typical", 1), ("plot_trim", "typical", 1), ("plot_startup", "typical", 4))


def check(runs):
    """Reads every input once, so that a missing or garbled run fails before any drawing."""
    for bench, corner, count in RUNS:
        read_vectors(runs.data(bench, corner), count)
        runs.source(bench, corner)
    if len(read_columns(ROOT / ECG_WAVE)) != 3:
        raise ValueError(f"{ECG_WAVE}: expected record_s vdiff_v out_v")
    ecg_vcm(ROOT / ECG_WAVE)


def draw(runs, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "lines.linewidth": 1.0})
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []

    def figure(rows=1):
        return pyplot.subplots(rows, 1, figsize=(6.0, 3.4 if rows == 1 else 4.6), dpi=100, sharex=True)

    def save(fig, name, caption, dpi=100):
        fig.text(0.01, 0.01, caption, fontsize=6.5, color="0.3")
        fig.tight_layout(rect=(0, 0.04, 1, 1))
        fig.savefig(out / name, dpi=dpi)
        pyplot.close(fig)
        written.append(out / name)

    # Gain at three corners
    fig, axes = figure()
    sources = set()
    for corner in CORNERS:
        frequency, (gain,) = read_vectors(runs.data("plot_ac", corner), 1)
        axes.semilogx(frequency, gain, label=corner)
        sources.add(runs.source("plot_ac", corner))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(0, 45)
    axes.grid(True, which="both", color="0.9")
    axes.legend()
    axes.set_title(f"Closed-channel gain, code 16, {', '.join(sorted(sources))}")
    save(fig, "gain.png", f"signoff sim {CONFIG} plot_ac --corner typical, slow and fast, no mismatch")

    # Input noise
    fig, axes = figure()
    frequency, (density,) = read_vectors(runs.data("plot_noise", "typical"), 1)
    axes.loglog(frequency, density)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/sqrt(Hz))")
    axes.grid(True, which="both", color="0.9")
    axes.set_title(f"Input-referred noise density at typical, {runs.source('plot_noise', 'typical')}")
    save(fig, "noise.png", runs.caption("plot_noise", "typical"))

    # Trim sweep
    fig, axes = figure()
    code, (offset,) = read_vectors(runs.data("plot_trim", "typical"), 1)
    axes.plot(code, offset, marker="o", markersize=3)
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("input offset (mV)")
    axes.set_xlim(-0.5, 31.5)
    axes.grid(True, color="0.9")
    axes.set_title(f"Offset against code in the settle state at typical, {runs.source('plot_trim', 'typical')}")
    save(fig, "trim.png", runs.caption("plot_trim", "typical"))

    # Power-up search
    fig, (top, middle, bottom) = figure(3)
    time, (out_mv, code, strobe, run) = read_vectors(runs.data("plot_startup", "typical"), 4)
    time_ms = [t * 1e3 for t in time]
    top.plot(time_ms, out_mv)
    top.set_ylabel("out - vcm (mV)")
    top.set_ylim(-350, 350)
    middle.plot(time_ms, code)
    middle.set_ylabel("code")
    middle.set_ylim(-1, 32)
    bottom.plot(time_ms, strobe, label="strobe")
    bottom.plot(time_ms, run, label="run")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ms)")
    bottom.legend(loc="upper left")
    for axes in (top, middle, bottom):
        axes.grid(True, color="0.9")
    top.set_title(f"Power-up search at typical, 32.768 kHz, {runs.source('plot_startup', 'typical')}")
    save(fig, "startup.png", runs.caption("plot_startup", "typical"))

    # ECG record through the model
    fig, (top, bottom) = figure(2)
    record, vdiff, out_v = read_columns(ROOT / ECG_WAVE)
    vcm = ecg_vcm(ROOT / ECG_WAVE)
    top.plot(record, [v * 1e3 for v in vdiff])
    top.set_ylabel("vinp - vinn (mV)")
    bottom.plot(record, [(v - vcm) * 1e3 for v in out_v])
    bottom.set_ylabel("out - vcm (mV)")
    bottom.set_xlabel("time from normal mode (s)")
    for axes in (top, bottom):
        axes.grid(True, color="0.9")
    top.set_title("ECG record through the channel, typical, from the real-number model")
    # ten seconds of fine lines make a large PNG, so this one is drawn at a lower resolution
    save(fig, "ecg.png", "make ecg: orpec_trim and orpec_model in Icarus, tests/model/typical.params", dpi=85)

    return written


def ecg_vcm(path):
    found = re.findall(r"(?m)^# vcm (\S+)$", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: no '# vcm' line")
    return float(found[0])


def main(arguments):
    build = Path(arguments[0]) if arguments else ROOT / "build" / "plots"
    out = Path(arguments[1]) if len(arguments) > 1 else ROOT / "doc" / "plots"
    runs = Runs(build)
    check(runs)
    for path in draw(runs, out):
        print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError, ImportError) as error:
        print(f"plots.py: {error}")
        sys.exit(2)
