# ----------------------------------------------------------------------------
# test_phase_noise_bench.py   known answer of the C1-port noise extraction
# ----------------------------------------------------------------------------
import importlib.util
import pathlib
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("phase_noise_bench", ROOT / "benches" / "phase_noise.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

BOLTZMANN = 1.380649e-23


class PortNoiseTest(unittest.TestCase):
    def circuit(self, resistor=500):
        text = (ROOT / "tests" / "cases" / "pn_lossy_lc.inc").read_text()
        return text.replace("emit_p 500", f"emit_p {resistor}").replace("emit_n 500", f"emit_n {resistor}")

    def test_one_resistor_gives_4kt_over_r(self):
        for resistor in (500, 125):
            with self.subTest(resistor=resistor), tempfile.TemporaryDirectory() as folder:
                in2, spread, _ = bench.port_noise(pathlib.Path(folder), self.circuit(resistor), "lc", 24e9)
                expected = 4 * BOLTZMANN * 300.15 / resistor
                self.assertAlmostEqual(in2 / expected, 1.0, delta=0.01)
                self.assertLess(spread, 1.01)

    def test_estimate_of_known_values(self):
        # In^2 of 4.8e-21 A^2/Hz, V01 0.13 V, C1 1.38 pF and C2 0.55 pF give -95.1 dBc/Hz.
        self.assertAlmostEqual(bench.phase_noise.colpitts_pn_dbc(4.8e-21, 0.13, 1.38e-12, 0.55e-12),
                               -95.13, delta=0.05)

    def test_broken_circuit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(bench.BenchError):
                bench.port_noise(pathlib.Path(folder), self.circuit().replace("rport_n", "* rport_n")
                                 .replace("c2_n", "* c2_n").replace("c1_n", "* c1_n"), "lc", 24e9)


if __name__ == "__main__":
    unittest.main()
