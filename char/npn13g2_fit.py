# ----------------------------------------------------------------------------
# npn13g2_fit.py   npn13G2 optimum noise current density at 24 GHz
# ----------------------------------------------------------------------------
"""Runs char/npn13g2_noise.sp over base bias and source impedance, and fits
F(Ys) = Fmin + Rn/Gs |Ys - Yopt|^2 at each bias by linear least squares."""
import math
import pathlib
import re
import subprocess
import sys

import numpy

FREQUENCY = 24e9
BOLTZMANN = 1.380649e-23
EMITTER_UM2 = 0.07 * 0.9
VBE = [0.80 + 0.01 * k for k in range(15)]
RS = [10.0, 25.0, 50.0, 100.0]
LS = [1e-15, 200e-12, 400e-12]


def control(nx):
    lines = [".control"]
    for vbe in VBE:
        lines += [f"alter vb1 dc = {vbe}", f"alter vsrc dc = {vbe}", "op",
                  f"echo point vbe={vbe} ic=$&i(vcc1)", "ac lin 1 10e9 10e9",
                  "let h21 = mag(i(vcc1))", f"echo h21 vbe={vbe} mag=$&h21"]
        for rs in RS:
            for ls in LS:
                lines += [f"alter rs = {rs}", f"alter ls = {ls}", "noise v(out) vsrc lin 1 24e9 24e9",
                          f"echo noise vbe={vbe} rs={rs} ls={ls} inoise=$&inoise_spectrum"]
    return lines + [".endc", ".end"]


def run(deck, folder, nx, temp):
    text = deck.read_text()
    text = text.replace(".lib cornerHBT.lib", ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib")
    text = re.sub(r"(?s)\.control.*", "\n".join(control(nx)), text).replace(".param nx=10", f".param nx={nx}\n.temp {temp}")
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode or "rror" in done.stdout:
        sys.exit("ngspice failed:\n" + done.stdout[-2000:] + done.stderr[-2000:])
    return done.stdout


def fit(points, temp):
    """Least squares on F Gs = a Gs + b (Gs^2 + Bs^2) + c Bs + d."""
    kelvin = temp + 273.15
    rows, rhs = [], []
    for rs, ls, inoise in points:
        zs = complex(rs, 2 * math.pi * FREQUENCY * ls)
        ys = 1 / zs
        factor = inoise ** 2 / (4 * BOLTZMANN * kelvin * rs)
        rows.append([ys.real, abs(ys) ** 2, ys.imag, 1.0])
        rhs.append(factor * ys.real)
    (a, b, c, d), *_ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(rhs), rcond=None)
    rn = b
    gopt_b = -c / (2 * rn)
    gopt = math.sqrt(max(d / rn - gopt_b ** 2, 0.0))
    fmin = a + 2 * rn * gopt
    return fmin, rn, complex(gopt, gopt_b)


def main():
    nx = int(sys.argv[1]) if len(sys.argv) > 1 else 10
    temp = float(sys.argv[2]) if len(sys.argv) > 2 else 27.0
    folder = pathlib.Path(sys.argv[3] if len(sys.argv) > 3 else "build/char")
    folder.mkdir(parents=True, exist_ok=True)
    text = run(pathlib.Path(__file__).with_name("npn13g2_noise.sp"), folder, nx, temp)
    current = {float(v): -float(i) for v, i in re.findall(r"point vbe=(\S+) ic=(\S+)", text)}
    h21 = {float(v): float(m) for v, m in re.findall(r"h21 vbe=(\S+) mag=(\S+)", text)}
    noise = {}
    for v, rs, ls, value in re.findall(r"noise vbe=(\S+) rs=(\S+) ls=(\S+) inoise=(\S+)", text):
        noise.setdefault(float(v), []).append((float(rs), float(ls), float(value)))
    if len(current) != len(VBE) or len(h21) != len(VBE) or any(len(p) != len(RS) * len(LS) for p in noise.values()):
        sys.exit("a point is missing from the ngspice log")
    print(f"nx = {nx}, temp = {temp} C, emitter area {nx * EMITTER_UM2:.3f} um^2")
    print(f"{'vbe':>6} {'ic_mA':>8} {'jc_mA/um2':>10} {'ft_GHz':>7} {'nfmin_dB':>9} {'rn_ohm':>7} {'zopt_ohm':>16}")
    best = None
    for vbe in VBE:
        fmin, rn, yopt = fit(noise[vbe], temp)
        ic = current[vbe]
        jc = ic * 1e3 / (nx * EMITTER_UM2)
        nf = 10 * math.log10(fmin)
        zopt = 1 / yopt if abs(yopt) > 0 else complex("nan")
        print(f"{vbe:6.3f} {ic * 1e3:8.3f} {jc:10.2f} {h21[vbe] * 10:7.1f} {nf:9.3f} {rn:7.1f} {zopt.real:7.1f}{zopt.imag:+8.1f}j")
        if best is None or nf < best[0]:
            best = (nf, jc, ic)
    print(f"optimum noise current density = {best[1]:.2f} mA/um^2 ({best[2] * 1e3:.2f} mA for nx = {nx}), nfmin = {best[0]:.2f} dB")


if __name__ == "__main__":
    main()
