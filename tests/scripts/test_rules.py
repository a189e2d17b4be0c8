import os
import pathlib
import re
import subprocess
import tempfile
import unittest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
KIT_LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "drc", "rule_decks", "layers_def.drc")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# A tie, an NMOS active beside it and a Metal1 pad, in every layout
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]
BASE = TIE + [(ACTIV, (2, 0, 3, 1)), (METAL1, (0, -5, 1, -4))]

# name: layer, line width, run, breaking space, allowed space, narrow width and space, short run
SPACING_CASES = {
    "M1.wide": (METAL1, 0.5, 1.5, 0.2, 0.22, 0.2, 0.18, 0.8),
    "M1.wide_10um": (METAL1, 12, 15, 0.5, 0.6, 8, 0.5, 8),
    "TM2.wide": (TOPMETAL2, 6, 60, 4, 5, 4, 2, 40),
}
for level, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    SPACING_CASES[f"M{level}.wide"] = (layer, 0.5, 1.5, 0.22, 0.24, 0.3, 0.21, 0.8)
    SPACING_CASES[f"M{level}.wide_10um"] = (layer, 12, 15, 0.5, 0.6, 8, 0.5, 8)


def pair(layer, width, length, space, x, run=None):
    shift = length - (length if run is None else run)
    return [(layer, (x, 10, x + width, 10 + length)),
            (layer, (x + width + space, 10 + shift, x + 2 * width + space, 10 + shift + length))]


def n_active(x, y=0, width=1):
    return [(ACTIV, (x, y, x + width, y + 1))]


class Rules(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, shapes, cells=("TOP",)):
        layout = db.Layout()
        layout.dbu = 0.001
        for name in cells:
            cell = layout.create_cell(name)
            for layer, box in shapes:
                cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        path = pathlib.Path(self.folder.name) / "case.gds"
        layout.write(str(path))
        return path

    def run_script(self, path, *options):
        return subprocess.run([PYTHON, str(SCRIPT), str(path), *options], capture_output=True, text=True, timeout=60)

    def counts(self, shapes):
        result = self.run_script(self.write(BASE + shapes))
        counts = {name: int(value) for name, value in re.findall(r"(?m)^(\S+) violations = (\d+)$", result.stdout)}
        self.assertEqual(len(counts), 12, result.stdout + result.stderr)
        self.assertEqual(result.returncode, 0 if not any(counts.values()) else 1)
        return counts, result.stdout

    def assertOnly(self, counts, name):
        self.assertEqual(counts[name], 1, counts)
        self.assertFalse(any(value for other, value in counts.items() if other != name), counts)

    def test_layer_numbers_are_the_kits(self):
        text = KIT_LAYERS.read_text()
        for name, layer in (("activ_drw", ACTIV), ("psd_drw", PSD), ("nwell_drw", NWELL), ("metal1_drw", METAL1),
                            ("metal2_drw", METAL2), ("metal3_drw", METAL3), ("metal4_drw", METAL4),
                            ("metal5_drw", METAL5), ("topmetal2_drw", TOPMETAL2)):
            self.assertIn(f"{name} = get_polygons({layer[0]}, {layer[1]})", text)

    def test_clean_layout_passes(self):
        counts, _ = self.counts([])
        self.assertFalse(any(counts.values()), counts)

    # LU.b
    def test_tie_distance(self):
        self.assertOnly(self.counts(n_active(1 + 25))[0], "LU.b")
        self.assertEqual(self.counts(n_active(1 + 19))[0]["LU.b"], 0)

    def test_tie_distance_is_euclidean(self):
        self.assertEqual(self.counts(n_active(1 + 13, 1 + 13))[0]["LU.b"], 0)
        self.assertOnly(self.counts(n_active(1 + 15, 1 + 15))[0], "LU.b")

    def test_every_part_of_an_active_is_within_reach(self):
        counts, output = self.counts(n_active(10, width=20))
        self.assertOnly(counts, "LU.b")
        self.assertIn("LU.b at (21.000, 0.000)-(30.000, 1.000) um", output)

    def test_wells(self):
        ntap = n_active(40) + [(NWELL, (39, -1, 42, 2))]
        self.assertEqual(self.counts(ntap)[0]["LU.b"], 0)
        pmos = [(ACTIV, (40, 0, 41, 1)), (PSD, (39.8, -0.2, 41.2, 1.2)), (NWELL, (39, -1, 42, 2))]
        self.assertOnly(self.counts(n_active(43) + pmos)[0], "LU.b")

    # Wide-metal spacing
    def test_wide_lines_at_breaking_space_fail(self):
        for name, (layer, width, run, breaking, allowed, narrow, narrow_space, short) in SPACING_CASES.items():
            with self.subTest(name):
                shapes = (pair(layer, width, run, breaking, 100) + pair(layer, narrow, run, narrow_space, 200)
                          + pair(layer, width, run, breaking, 300, run=short))
                counts, output = self.counts(shapes)
                self.assertOnly(counts, name)
                left = 100 + width
                self.assertIn(f"{name} at ({left:.3f}, 10.000)-({left + breaking:.3f}, {10 + run:.3f}) um", output)

    def test_wide_lines_at_allowed_space_pass(self):
        for name, (layer, width, run, breaking, allowed, narrow, narrow_space, short) in SPACING_CASES.items():
            with self.subTest(name):
                counts, _ = self.counts(pair(layer, width, run, allowed, 100))
                self.assertFalse(any(counts.values()), counts)

    def test_wide_line_beside_narrow_line(self):
        shapes = [(METAL1, (100, 10, 100.5, 12)), (METAL1, (100.7, 10, 100.9, 12))]
        self.assertOnly(self.counts(shapes)[0], "M1.wide")

    # Inputs that can't be judged
    def test_unreadable_inputs_fail(self):
        garbled = pathlib.Path(self.folder.name) / "garbled.gds"
        garbled.write_bytes(bytes(range(256)) * 4)
        for path in (pathlib.Path(self.folder.name) / "missing.gds", garbled, self.write([], cells=())):
            with self.subTest(path.name):
                result = self.run_script(path)
                self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
                self.assertIn("rules.py:", result.stdout)

    def test_top_cell_and_layers(self):
        self.assertEqual(self.run_script(self.write(BASE, cells=("TOP", "OTHER"))).returncode, 2)
        self.assertEqual(self.run_script(self.write(BASE, cells=("TOP", "OTHER")), "--cell", "TOP").returncode, 0)
        self.assertEqual(self.run_script(self.write([(METAL1, (0, 0, 1, 1))])).returncode, 2)
        self.assertEqual(self.run_script(self.write(TIE)).returncode, 2)


if __name__ == "__main__":
    unittest.main()
