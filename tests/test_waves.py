# ----------------------------------------------------------------------------
# test_waves.py   tests of the wrdata and value readers
# ----------------------------------------------------------------------------

import math
import os
import tempfile
import unittest

from vco24meas.waves import measure_names, read_measures, read_values, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases", "meas")


class TextFiles(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text):
        path = os.path.join(self.folder.name, "case.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path


# ---------------------------------------------------------------- wrdata

class ReadWrdata(TextFiles):

    def test_ngspice_sample(self):
        data = read_wrdata(os.path.join(CASES, "wrdata_sample.txt"))
        self.assertEqual(list(data), ["time", "v(in)", "v(out)"])
        self.assertEqual(data["time"].size, 71)
        self.assertAlmostEqual(data["time"][-1], 1e-9, delta=1e-15)

        # RC of 0.2 ns driven by a 20 ps ramp centred at 0.11 ns
        end = list(data["time"]).index(5.2e-10)
        self.assertEqual(data["v(in)"][end], 1.0)
        expected = 1.0 - math.exp(-(0.52 - 0.11) / 0.2)
        self.assertAlmostEqual(data["v(out)"][end], expected, delta=0.005)

    def test_small_file(self):
        data = read_wrdata(self.write(" time a b \n 0 1 -2\n 1e-9 3 4.5e-1\n"))
        self.assertEqual(list(data["a"]), [1.0, 3.0])
        self.assertEqual(list(data["b"]), [-2.0, 0.45])

    def test_bad_files_fail(self):
        cases = {
            "empty":          "",
            "no header":      " 0 1\n 1 2\n 2 3\n",
            "one row":        "time a\n 0 1\n",
            "short row":      "time a b\n 0 1 2\n 1 2\n",
            "long row":       "time a\n 0 1\n 1 2 3\n",
            "text field":     "time a\n 0 1\n 1 x\n",
            "nan field":      "time a\n 0 1\n 1 nan\n",
            "repeated scale": "time a\n 0 1\n 0 2\n",
            "falling scale":  "time a\n 0 1\n 2 2\n 1 3\n",
            "complex vector": "frequency v(out) v(out)\n 1 0 1\n 2 0 1\n",
            "truncated":      "time a\n 0 1\n 1 2.5e\n",
            "underscore":     "time a\n 0 1\n 1 1_0\n",
            "infinity":       "time a\n 0 1\n 1 -inf\n",
            "header only":    "time a\n",
        }
        for label, text in cases.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    read_wrdata(self.write(text))

    def test_missing_file_fails(self):
        with self.assertRaises(ValueError):
            read_wrdata(os.path.join(self.folder.name, "absent.txt"))


# ---------------------------------------------------------------- values

class ReadValues(TextFiles):

    def test_printed_values(self):
        values = read_values(self.write("lo_ghz = 2.4012e+01\n\n  m[0] = -9.5e-01\nidd=3\n"))
        self.assertEqual(values, {"lo_ghz": 24.012, "m[0]": -0.95, "idd": 3.0})

    def test_bad_files_fail(self):
        cases = {
            "empty":     "\n\n",
            "no number": "a = \n",
            "unit":      "a = 1.2n\n",
            "two items": "a = 1, 2\n",
            "table":     "a = 1\nIndex   time\n",
            "repeat":    "a = 1\na = 2\n",
            "overflow":  "a = 1e999\n",
        }
        for label, text in cases.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    read_values(self.write(text))

    def test_missing_file_fails(self):
        with self.assertRaises(ValueError):
            read_values(os.path.join(self.folder.name, "absent.txt"))


class MeasuresTest(unittest.TestCase):
    LOG = (
        "Doing analysis at TEMP = 27.000000\n"
        "vce_xcore_q1     =  1.460000e+00 at=  6.212500e-08\n"
        "vce_xbias_qh     =  9.100000e-01 at=  1.000000e-09\n"
        "power_w = 3.0e-02\n"
    )

    def write(self, text):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "run.log")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_reads_prefixed_values(self):
        found = read_measures(self.write(self.LOG), "vce_", ["vce_xcore_q1", "VCE_XBIAS_QH"])
        self.assertEqual(found, {"vce_xcore_q1": 1.46, "vce_xbias_qh": 0.91})

    def test_missing_or_failed_measure_fails(self):
        with self.assertRaises(ValueError):
            read_measures(self.write(self.LOG), "vce_", ["vce_xcore_q2"])
        with self.assertRaises(ValueError):
            read_measures(self.write(self.LOG + "vce_xbuf_q1 = failed\n"), "vce_")
        with self.assertRaises(ValueError):
            read_measures(self.write("nothing here\n"), "vce_")
        with self.assertRaises(ValueError):
            read_measures("/nonexistent/run.log", "vce_")

    def test_measure_names(self):
        path = self.write(".meas tran vce_a max v(c,e)\n.save v(c)\n.MEAS TRAN vce_b max v(d,f)\n")
        self.assertEqual(measure_names(path), ["vce_a", "vce_b"])
        with self.assertRaises(ValueError):
            measure_names(self.write(".save v(c)\n"))


if __name__ == "__main__":
    unittest.main()
