# ----------------------------------------------------------------------------
# test_phase_noise_bench.py   known answers of the phase-noise bench's runs
# ----------------------------------------------------------------------------
import importlib.util
import math
import os
import pathlib
import shutil
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("phase_noise_bench", ROOT / "benches" / "phase_noise.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
CASES = ROOT / "tests" / "cases"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
RESISTOR_MODELS = f".lib {KIT}/models/cornerRES.lib res_typ\n"


@unittest.skipIf(shutil.which("ngspice") is None, "ngspice is not installed")
class BenchRuns(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = pathlib.Path(self.folder.name)
        (self.path / ".spiceinit").write_text(f"set num_threads=1\nosdi {KIT}/osdi/r3_cmc.osdi\n")

    def lossy_lc(self, resistor):
        text = (CASES / "pn_lossy_lc.inc").read_text()
        return text.replace("emit_p 500", f"emit_p {resistor}").replace("emit_n 500", f"emit_n {resistor}")

    def test_c1_port_gives_4kt_over_r(self):
        for resistor in (500, 125):
            with self.subTest(resistor=resistor):
                in2, spread = bench.port_noise(self.path, self.lossy_lc(resistor), f"lc{resistor}", 24e9, "c1")
                self.assertAlmostEqual(in2 / (4 * BOLTZMANN * KELVIN / resistor), 1.0, delta=0.01)
                self.assertLess(spread, 1.01)

    @unittest.skipIf(not KIT.exists(), "the kit is not installed")
    def test_tank_port_of_an_rppd(self):
        circuit = RESISTOR_MODELS + (CASES / "pn_tank_rppd.inc").read_text()
        in2, _ = bench.port_noise(self.path, circuit, "rppd", 24e9, "tank")
        record = bench.waves.read_raw(self.path / "ztank_rppd.raw")
        impedance = record["v(port_out)"][1]
        expected = 4 * BOLTZMANN * KELVIN * np.real(1.0 / impedance)
        self.assertAlmostEqual(in2 / expected, 1.0, delta=0.02)
        # a kOhm-range resistor, so a missing rppd noise source would show
        self.assertGreater(in2, 4 * BOLTZMANN * KELVIN / 1e5)

    @unittest.skipIf(not KIT.exists(), "the kit is not installed")
    def test_feedback_capacitances(self):
        circuit = RESISTOR_MODELS + (CASES / "pn_tank_rppd.inc").read_text()
        c1, c2 = bench.feedback_capacitances(self.path, circuit, "caps", 24e9)
        self.assertAlmostEqual(c1 / 1.5e-12, 1.0, delta=0.01)
        self.assertAlmostEqual(c2 / 1.4e-12, 1.0, delta=0.01)

    def test_gate_noise(self):
        vn = bench.gate_noise(self.path, (CASES / "pn_gate_bias.inc").read_text(), 0, 0.6)
        self.assertAlmostEqual(vn / math.sqrt(4 * BOLTZMANN * KELVIN * 200 / 2), 1.0, delta=0.01)

    def test_tuning_shape(self):
        found = bench.tuning_shape(self.path, (CASES / "pn_diode_tank.inc").read_text(), 0, 24e9)
        reverse = 2.0 - np.array(bench.SWEEP)
        junction = 0.5e-12 / np.sqrt(1 + reverse / 0.8)
        expected = 1 / (2 * np.pi * np.sqrt(50e-12 * (0.6e-12 + junction)))
        np.testing.assert_allclose(found / expected, 1.0, atol=0.005)

    def test_failed_run_raises(self):
        with self.assertRaises(bench.SimulationError):
            bench.port_noise(self.path, self.lossy_lc(500).replace("ltank_n", "* ltank_n")
                             .replace("rport_n", "xbad_n tank_n emit_n nosuchcell"), "bad", 24e9, "c1")
        with self.assertRaises(bench.BenchError):
            bench.port_noise(self.path, self.lossy_lc(500), "lc", 24e9, "c3")


class Siblings(unittest.TestCase):

    def test_missing_blocks_come_from_the_schematics(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "cells.spice"
            path.write_text(".SUBCKT vco24_core a b\n.ends\n.subckt vco24_ind a b\n.ends\n")
            names = sorted(found.name for found in bench.siblings(path))
            self.assertEqual(names, ["vco24_bias.sp", "vco24_buffer.sp", "vco24_tune.sp"])
            path.write_text("".join(f".subckt {name} a b\n.ends\n" for name in bench.SIBLINGS))
            self.assertEqual(bench.siblings(path), [])

    def test_missing_netlist_fails(self):
        with self.assertRaises(OSError):
            bench.siblings(pathlib.Path("/nonexistent/cells.spice"))


if __name__ == "__main__":
    unittest.main()
