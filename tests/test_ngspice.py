# ----------------------------------------------------------------------------
# test_ngspice.py   tests of the batch runner
# ----------------------------------------------------------------------------

import pathlib
import shutil
import tempfile
import unittest

from vco24meas.ngspice import SimulationError, printed, run

DIVIDER = """divider
v1 in 0 1.5
r1 in out 2k
r2 out 0 1k
.control
op
let out_v = v(out)
print out_v
.endc
.end
"""


@unittest.skipIf(shutil.which("ngspice") is None, "ngspice is not installed")
class Run(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = pathlib.Path(self.folder.name)

    def test_divider(self):
        log = run(self.path, "divider", DIVIDER)
        self.assertAlmostEqual(printed(log, "out_v"), 0.5, delta=1e-9)
        self.assertTrue((self.path / "divider.log").exists())

    def test_errors_raise(self):
        with self.assertRaises(SimulationError):
            run(self.path, "broken", DIVIDER.replace("let out_v = v(out)", "let out_v = v(nowhere)"))
        with self.assertRaises(SimulationError):
            run(self.path, "unknown", DIVIDER.replace("r2 out 0 1k", "x2 out 0 nosuchcell"))


class Printed(unittest.TestCase):

    def test_values(self):
        self.assertEqual(printed("a = 1.5\nb = -2e-3\n", "b"), -2e-3)
        for log in ("a = 1.5\n", "b = 1\nb = 2\n", "b = failed\n"):
            with self.subTest(log=log):
                with self.assertRaises(SimulationError):
                    printed(log, "b")


if __name__ == "__main__":
    unittest.main()
