# ----------------------------------------------------------------------------
# test_wide_spacing.py   known answers of the wide-line space check
# ----------------------------------------------------------------------------
# layout/wide_spacing.py needs KLayout's Python module, which the kit's Python
# ($PYTHON_EXE) has, so each case runs there: a small script draws the lines
# into a GDS, and the check is run on it. A missing module fails the test.
import os
import pathlib
import re
import subprocess
import tempfile
import textwrap
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "wide_spacing.py"
PYTHON = os.environ.get("PYTHON_EXE", "python3")

DRAW = textwrap.dedent("""
    import sys
    try:
        import pya
    except ImportError:
        import klayout.db as pya
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lines")
    for text in sys.argv[2:]:
        layer, datatype, x0, y0, x1, y1 = text.split(",")
        index = layout.layer(int(layer), int(datatype))
        top.shapes(index).insert(pya.DBox(float(x0), float(y0), float(x1), float(y1)))
    layout.write(sys.argv[1])
""")


def run_check(*boxes):
    """Draw boxes (layer, datatype, x0, y0, x1, y1) and run the check."""
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "lines.gds"
        drawn = subprocess.run([PYTHON, "-c", DRAW, str(path)]
                               + [",".join(str(v) for v in box) for box in boxes],
                               capture_output=True, text=True)
        if drawn.returncode != 0:
            raise AssertionError(f"drawing failed: {drawn.stderr}")
        return subprocess.run([PYTHON, str(CHECK), str(path)],
                              capture_output=True, text=True)


def count(result, rule):
    match = re.search(rf" {re.escape(rule)}: (\d+) below", result.stdout)
    if match is None:
        raise AssertionError(f"no {rule} line in: {result.stdout}{result.stderr}")
    return int(match.group(1))


def metal2(x0, x1, y0=0.0, y1=14.9):
    return (10, 0, x0, y0, x1, y1)


class WideLines(unittest.TestCase):
    def test_two_wide_lines_too_close(self):
        # the core's emitter strip (1.555 um) and base column (0.98 um)
        result = run_check(metal2(0.0, 1.555), metal2(1.79, 2.77))
        self.assertEqual(result.returncode, 1)
        self.assertEqual(count(result, "M2.e"), 1)
        self.assertIn("0.235 um apart", result.stdout)

    def test_two_wide_lines_at_the_limit(self):
        result = run_check(metal2(0.0, 1.555), metal2(1.795, 2.775))
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertEqual(count(result, "M2.e"), 0)

    def test_narrow_beside_wide_in_both_orders(self):
        wide_left = run_check(metal2(0.0, 1.0), metal2(1.235, 1.535))
        wide_right = run_check(metal2(0.0, 0.3), metal2(0.535, 1.535))
        self.assertEqual(count(wide_left, "M2.e"), 1)
        self.assertEqual(count(wide_right, "M2.e"), 1)

    def test_two_narrow_lines_keep_the_plain_space(self):
        # 0.39 um is not wider than 0.39 um, so 0.21 um (M2.b) is enough,
        # with a wide line elsewhere in the cell
        result = run_check(metal2(0.0, 0.39), metal2(0.6, 0.99), metal2(10.0, 12.0))
        self.assertEqual(result.returncode, 0, result.stdout)

    def test_short_run_is_exempt(self):
        short = run_check(metal2(0.0, 1.0, 0.0, 1.0), metal2(1.235, 2.235, 0.0, 1.0))
        longer = run_check(metal2(0.0, 1.0, 0.0, 1.2), metal2(1.235, 2.235, 0.0, 1.2))
        self.assertEqual(count(short, "M2.e"), 0)
        self.assertEqual(count(longer, "M2.e"), 1)

    def test_metal1_has_its_own_limits(self):
        # 0.35 um lines are wide on Metal1 (over 0.3) and need 0.22 um
        near = run_check((8, 0, 0.0, 0.0, 0.35, 5.0), (8, 0, 0.56, 0.0, 0.91, 5.0))
        apart = run_check((8, 0, 0.0, 0.0, 0.35, 5.0), (8, 0, 0.57, 0.0, 0.92, 5.0))
        self.assertEqual(count(near, "M1.e"), 1)
        self.assertEqual(count(apart, "M1.e"), 0)
        self.assertEqual(count(near, "M2.e"), 0)


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        result = subprocess.run([PYTHON, str(CHECK), "/nonexistent/lines.gds"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "lines.gds"
            path.write_text("not a stream\n")
            result = subprocess.run([PYTHON, str(CHECK), str(path)],
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)

    def test_no_metal_fails(self):
        result = run_check((5, 0, 0.0, 0.0, 1.0, 1.0))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no Metal1 to Metal5", result.stderr)


if __name__ == "__main__":
    unittest.main()
