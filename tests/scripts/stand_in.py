"""Copies of the feedback block's decks that run on a stand-in of the block."""
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
INCLUDE = ".include circuits/feedback.spice"


def deck_on_stand_in(deck, stand_in):
    lines = deck.read_text().splitlines()
    if INCLUDE not in lines:
        raise AssertionError(f"{deck} no longer has the line {INCLUDE!r}")
    lines = [f".include {CASES / stand_in}" if line == INCLUDE else line for line in lines]
    # first line of a deck is its title; signoff gives vdd, so the copy sets it
    return "\n".join([lines[0], ".param vdd=1.2", *lines[1:]]) + "\n"


def run_on_stand_in(deck, stand_in, folder, timeout):
    """Run the copy in folder and return what ngspice printed."""
    path = pathlib.Path(folder) / f"{deck.stem}_test.sp"
    path.write_text(deck_on_stand_in(deck, stand_in))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=timeout)
    return result.stdout
