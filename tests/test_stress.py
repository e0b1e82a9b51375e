# ----------------------------------------------------------------------------
# test_stress.py   tests of the peak device voltage
# ----------------------------------------------------------------------------

import math
import unittest

import numpy as np

import os
import tempfile

from vco24meas.stress import device_peaks, peak_voltage, read_probe_table


class PeakVoltage(unittest.TestCase):

    def test_largest_in_both_orders(self):
        q1 = np.array([0.2, 1.31, 0.9, 1.28])
        q2 = np.array([1.1, 0.4, 1.47, 0.3])
        self.assertEqual(peak_voltage({"q1": q1, "q2": q2}), ("q2", 1.47))
        self.assertEqual(peak_voltage({"q2": q2, "q1": q1}), ("q2", 1.47))
        self.assertEqual(peak_voltage({"q1": q2, "q2": q1}), ("q1", 1.47))

    def test_signed_peak(self):
        # A large negative swing is not a peak.
        traces = {"q3": np.array([-2.5, 0.5]), "q4": np.array([0.2, 0.8])}
        self.assertEqual(peak_voltage(traces), ("q4", 0.8))

    def test_bad_input_fails(self):
        for label, traces in {
            "no traces":   {},
            "empty trace": {"q1": np.array([1.0]), "q2": np.array([])},
            "nan trace":   {"q1": np.array([1.0, math.nan])},
            "text trace":  {"q1": ["high"]},
        }.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    peak_voltage(traces)


class DevicePeaks(unittest.TestCase):

    TABLE = [("vce", "q1", "c1", "e1"), ("vce", "q2", "c2", "0"),
             ("vox", "m1_dg", "d1", "g1"), ("vox", "m1_gb", "g1", "0")]

    def record(self):
        return {"time":  np.array([0.0, 1.0, 2.0]),
                "v(c1)": np.array([1.0, 2.4, 2.0]), "v(e1)": np.array([0.0, 1.0, 0.2]),
                "v(c2)": np.array([0.5, 1.3, 1.6]),
                "v(d1)": np.array([0.1, 0.0, 0.2]), "v(g1)": np.array([1.2, 1.3, 0.9])}

    def test_known_peaks(self):
        # q1 peaks at 1.8 V at the end, q2 at 1.6 V; the oxide's largest is
        # 1.3 V gate to drain, negative, against 1.3 V gate to bulk.
        self.assertEqual(device_peaks(self.record(), self.TABLE, "vce"), ("q1", 1.8))
        name, value = device_peaks(self.record(), self.TABLE, "vox")
        self.assertAlmostEqual(value, 1.3)
        # The same device with collector and emitter swapped reads -1.0 V.
        self.assertEqual(device_peaks(self.record(), [("vce", "q1", "e1", "c1")], "vce"), ("q1", -1.0))

    def test_order_does_not_matter(self):
        for table in (self.TABLE, self.TABLE[::-1]):
            self.assertEqual(device_peaks(self.record(), table, "vce"), ("q1", 1.8))

    def test_missing_net_fails(self):
        record = self.record()
        del record["v(e1)"]
        with self.assertRaises(ValueError):
            device_peaks(record, self.TABLE, "vce")
        with self.assertRaises(ValueError):
            device_peaks(self.record(), self.TABLE[:2], "vox")

    def test_table_files(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "probes.tsv")
            with open(path, "w") as handle:
                handle.write("# generated\nkind\tname\thigh\tlow\nvce\tq1\tc1\te1\n")
            self.assertEqual(read_probe_table(path), [("vce", "q1", "c1", "e1")])
            for label, text in {"no header": "vce\tq1\tc1\te1\n",
                                "bad kind":  "kind\tname\thigh\tlow\nvbe\tq1\tc1\te1\n",
                                "short row": "kind\tname\thigh\tlow\nvce\tq1\tc1\n",
                                "no rows":   "kind\tname\thigh\tlow\n"}.items():
                with self.subTest(label):
                    with open(path, "w") as handle:
                        handle.write(text)
                    with self.assertRaises(ValueError):
                        read_probe_table(path)
            with self.assertRaises(ValueError):
                read_probe_table(os.path.join(folder, "absent.tsv"))


if __name__ == "__main__":
    unittest.main()
