# ----------------------------------------------------------------------------
# test_waves.py   tests of the wrdata and value readers
# ----------------------------------------------------------------------------

import math
import os
import tempfile
import unittest

import shutil
import subprocess

import numpy as np

from vco24meas.waves import (measure_names, pinned_step, read_measures, read_raw, read_values,
                             read_wrdata)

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


# ---------------------------------------------------------------- raw files

def raw_bytes(names, rows, flags="real", points=None, variables=None):
    rows = np.asarray(rows)
    if flags == "complex":
        rows = np.stack([rows.real, rows.imag], axis=-1) if np.iscomplexobj(rows) else rows
    listing = "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    header = (f"Title: case\nPlotname: Transient Analysis\nFlags: {flags}\n"
              f"No. Variables: {variables if variables is not None else len(names)}\n"
              f"No. Points: {points if points is not None else len(rows)}\n"
              f"Variables:\n{listing}Binary:\n")
    return header.encode("ascii") + np.asarray(rows, dtype="<f8").tobytes()


class ReadRaw(TextFiles):

    def write_bytes(self, blob):
        path = os.path.join(self.folder.name, "case.raw")
        with open(path, "wb") as handle:
            handle.write(blob)
        return path

    @unittest.skipIf(shutil.which("ngspice") is None, "ngspice is not installed")
    def test_ngspice_sample(self):
        deck = os.path.join(CASES, "raw_sample.sp")
        shutil.copy(deck, self.folder.name)
        subprocess.run(["ngspice", "-b", "raw_sample.sp"], cwd=self.folder.name,
                       capture_output=True, check=True, timeout=60)
        data = read_raw(os.path.join(self.folder.name, "raw_sample.raw"))
        self.assertEqual(list(data), ["time", "v(in)", "v(out)"])
        self.assertAlmostEqual(data["time"][-1], 2e-9, delta=1e-15)

        # 1 GHz sine of 1 V about 0.5 V, and an RC pole at 1.59 GHz
        self.assertAlmostEqual(data["v(in)"].max(), 1.5, delta=0.002)
        self.assertAlmostEqual(data["v(in)"].min(), -0.5, delta=0.002)
        late = data["time"] > 1e-9
        swing = np.ptp(data["v(out)"][late]) / 2
        self.assertAlmostEqual(swing, 1 / math.sqrt(1 + (1 / 1.5915) ** 2), delta=0.02)

    def test_small_file(self):
        data = read_raw(self.write_bytes(raw_bytes(["time", "V(A)"], [[0, 1.0], [1e-12, -2.5]])))
        self.assertEqual(list(data["v(a)"]), [1.0, -2.5])

    def test_bad_files_fail(self):
        good = [[0, 1.0], [1e-12, 2.0], [2e-12, 3.0]]
        cases = {
            "not raw":       b"time a\n0 1\n",
            "unknown flags": raw_bytes(["time", "a"], good, flags="padded"),
            "complex short": raw_bytes(["frequency", "a"], good, flags="complex"),
            "short body":    raw_bytes(["time", "a"], good)[:-4],
            "count":         raw_bytes(["time", "a"], good, variables=3),
            "points":        raw_bytes(["time", "a"], good, points=4),
            "repeated name": raw_bytes(["time", "a", "a"], [row + [0.0] for row in good]),
            "nan":           raw_bytes(["time", "a"], [[0, 1.0], [1e-12, float("nan")]]),
            "falling scale": raw_bytes(["time", "a"], [[0, 1.0], [2e-12, 2.0], [1e-12, 3.0]]),
            "one point":     raw_bytes(["time", "a"], [[0, 1.0]]),
        }
        for label, blob in cases.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    read_raw(self.write_bytes(blob))

    def test_complex_file(self):
        rows = np.array([[1e9, 1 + 2j], [2e9, -3 - 0.5j]])
        data = read_raw(self.write_bytes(raw_bytes(["frequency", "v(out)"], rows, flags="complex")))
        self.assertEqual(list(data["frequency"]), [1e9, 2e9])
        self.assertEqual(list(data["v(out)"]), [1 + 2j, -3 - 0.5j])

    def test_missing_file_fails(self):
        with self.assertRaises(ValueError):
            read_raw(os.path.join(self.folder.name, "absent.raw"))


# ---------------------------------------------------------------- decks

class PinnedStep(TextFiles):

    def test_steps(self):
        deck = "title\n.control\ntran 0.24p 6n 0 0.24p\ntran 0.24p 2n 0 0.24p ; again\n.endc\n"
        self.assertAlmostEqual(pinned_step(self.write(deck)), 0.24e-12, delta=1e-20)
        self.assertAlmostEqual(pinned_step(self.write("t\n.tran 10p 200n 0 4.8e-13\n")), 0.48e-12,
                               delta=1e-20)

    def test_bad_decks_fail(self):
        for label, deck in {"no tran":     "t\nop\n",
                            "no max step": "t\ntran 0.24p 6n\n",
                            "two steps":   "t\ntran 1p 6n 0 0.24p\ntran 1p 6n 0 0.48p\n",
                            "garbled":     "t\ntran 1p 6n 0 0.24q\n"}.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    pinned_step(self.write(deck))
