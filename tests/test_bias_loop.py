# ----------------------------------------------------------------------------
# test_bias_loop.py   known answers of the bias loop bench
# ----------------------------------------------------------------------------
import importlib.util
import pathlib
import shutil
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("bias_loop", ROOT / "benches" / "bias_loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# Two inverting gm-R-C stages in a ring, one of them inverted again, so the
# loop is negative feedback with T = A / ((1 + s/p1) (1 + s/p2)). The first
# stage's input sees 10 kohm, so the break is not at an ideal input.
LOOP = """\
.subckt two_pole vss
g1     a    vss  fb   vss  {gm1}
r1     a    vss  {r1}
c1     a    vss  {c1}
g2     vss  b    a    vss  {gm2}
r2     b    vss  {r2}
c2     b    vss  {c2}
rin    fb   vss  10k
rout   b    fb   100
.ends two_pole
"""


def values(gain, pole1, pole2, gm=1e-3):
    resistance = gain ** 0.5 / gm
    return {"gm1": gm, "r1": resistance, "c1": 1 / (2 * np.pi * pole1 * resistance),
            "gm2": gm, "r2": resistance, "c2": 1 / (2 * np.pi * pole2 * resistance)}


def two_pole(gain, pole1, pole2):
    text = LOOP
    for key, number in values(gain, pole1, pole2).items():
        text = text.replace("{" + key + "}", f"{number:.6g}")
    return text


def analytic_margin(gain, pole1, pole2, rin=10e3, rout=100.0):
    """Phase margin of the same ring, with rout and rin loading the second
    stage and dividing its output."""
    v = values(gain, pole1, pole2)
    freq = np.logspace(3, 11, 400001)
    s = 2j * np.pi * freq
    first = v["gm1"] * v["r1"] / (1 + s * v["r1"] * v["c1"])
    second = v["gm2"] / (1 / v["r2"] + s * v["c2"] + 1 / (rin + rout))
    loop = first * second * rin / (rin + rout)
    k = np.argmax(np.abs(loop) < 1)
    return 180 + np.degrees(np.angle(loop[k]))


def analytic_dc_gain_db(gain, rin=10e3, rout=100.0):
    v = values(gain, 1, 1)
    second = v["gm2"] / (1 / v["r2"] + 1 / (rin + rout))
    return 20 * np.log10(v["gm1"] * v["r1"] * second * rin / (rin + rout))


@unittest.skipUnless(shutil.which("ngspice"), "ngspice is not installed")
class KnownLoopTest(unittest.TestCase):
    def margin(self, gain, pole1, pole2, net="fb", loads=("g1", "rin")):
        with tempfile.TemporaryDirectory() as folder:
            margin, unity, dc_gain, _ = bench.measure(
                folder, [], two_pole(gain, pole1, pole2), "xloop 0 two_pole", instance="xloop",
                cell="two_pole", net=net, loads=list(loads), shown=(), start=1e3, stop=1e10)
        return margin, unity, dc_gain

    def test_margin_of_two_pole_loop(self):
        for gain, pole1, pole2 in ((1000, 1e5, 1e8), (300, 1e6, 2e7)):
            with self.subTest(gain=gain, pole1=pole1, pole2=pole2):
                margin, _, dc_gain = self.margin(gain, pole1, pole2)
                self.assertAlmostEqual(margin, analytic_margin(gain, pole1, pole2), delta=1.5)
                self.assertAlmostEqual(dc_gain, analytic_dc_gain_db(gain), delta=0.2)

    def test_margins_are_told_apart(self):
        wide, _, _ = self.margin(1000, 1e5, 1e8)
        close, _, _ = self.margin(300, 1e6, 2e7)
        self.assertGreater(wide - close, 30)

    def test_unknown_net_is_refused(self):
        with self.assertRaises(bench.BenchError):
            self.margin(1000, 1e5, 1e8, net="nowhere")

    def test_load_off_the_net_is_refused(self):
        with self.assertRaises(bench.BenchError):
            self.margin(1000, 1e5, 1e8, loads=("g2",))


class ParseTest(unittest.TestCase):
    def test_garbled_data_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "loop_v.data"
            path.write_text("1e5 0.5 0.1 1e5\n2e5 nan\n")
            with self.assertRaises(bench.BenchError):
                bench.read_ac(path, 2)
            with self.assertRaises(bench.BenchError):
                bench.read_ac(pathlib.Path(folder) / "missing.data", 1)

    def test_garbled_log_is_refused(self):
        with self.assertRaises(bench.BenchError):
            bench.value("vb1_v = 1.1\nvb1_v = 1.2\n", "vb1_v")
        with self.assertRaises(bench.BenchError):
            bench.value("vb1_v = oops\n", "vb1_v")
        with self.assertRaises(bench.BenchError):
            bench.value("nothing here\n", "vb1_v")

    def test_loop_without_gain_is_refused(self):
        freq = np.logspace(5, 9, 50)
        with self.assertRaises(bench.BenchError):
            bench.phase_margin(freq, 0.5 / (1 + 1j * freq / 1e6))
        with self.assertRaises(bench.BenchError):
            bench.phase_margin(freq, -100 / (1 + 1j * freq / 1e6))

    def test_margin_from_vectors(self):
        freq = np.logspace(3, 10, 2001)
        loop = 1000 / ((1 + 1j * freq / 1e5) * (1 + 1j * freq / 1e8))
        margin, unity = bench.phase_margin(freq, loop)
        self.assertAlmostEqual(margin, 51.8, delta=0.5)
        self.assertAlmostEqual(unity / 1e8, 0.786, delta=0.01)


if __name__ == "__main__":
    unittest.main()
