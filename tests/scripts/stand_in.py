"""Copies of the project's decks that run on a stand-in of a block."""
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
INCLUDE = ".include circuits/feedback.spice"


def deck_on_stand_in(deck, stand_in, include=INCLUDE):
    lines = deck.read_text().splitlines()
    if include not in lines:
        raise AssertionError(f"{deck} no longer has the line {include!r}")
    lines = [f".include {CASES / stand_in}" if line == include else line for line in lines]
    # the copy runs in a folder of its own, so the deck's other includes get the full path
    lines = [f".include {ROOT / line.split()[1]}" if line.startswith(".include ") and not line.split()[1].startswith("/") else line
             for line in lines]
    # first line of a deck is its title; signoff gives vdd, so the copy sets it
    return "\n".join([lines[0], ".param vdd=1.2", *lines[1:]]) + "\n"


def run_on_stand_in(deck, stand_in, folder, timeout, include=INCLUDE):
    """Run the copy in folder and return what ngspice printed."""
    path = pathlib.Path(folder) / f"{deck.stem}_test.sp"
    path.write_text(deck_on_stand_in(deck, stand_in, include))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=timeout)
    return result.stdout
