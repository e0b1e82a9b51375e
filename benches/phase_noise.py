# ----------------------------------------------------------------------------
# phase_noise.py   phase-noise estimate at the oscillation operating point
# ----------------------------------------------------------------------------
"""Estimate of L(1 MHz) from .noise, at both bands and both tuning ends.
ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the figure is an estimate by equation (1) of "SiGe BiCMOS
65-GHz BPSK Transmitter and 30 to 122 GHz LC-Varactor VCOs" (section
"Low-Noise Design Methodology"). For each point:
  1. a transient gives f0, the averaged core current and V01, the
     fundamental of Q1's base-emitter voltage;
  2. the bench reference current is set so that the DC core current equals
     that average;
  3. C1 and C2 are the MIM capacitors and Q1's base-emitter capacitances at
     that operating point;
  4. <In^2> is the differential-mode Norton noise current of one side at the
     C1 port near f0, from .noise over .ac, every noise source counted.
The two sides' noise is not credited: In^2 is one side's, as for a single
Colpitts half circuit, which reads about 3 dB high for the pair."""
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from vco24meas import oscillation, phase_noise, waves

HERE = pathlib.Path(__file__).resolve().parent
POINTS = [(0, 0.0), (0, 1.2), (1, 0.0), (1, 1.2)]
IREF = 200e-6
TRAN_STOP = 12e-9
FINAL_SPAN = 4e-9
Q1 = ["xq1a", "xq1b", "xq1c"]
TIMEOUT = 1800


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- ngspice

def simulate(folder, name, text):
    """Run one deck in folder; return its log, failing on any ngspice error."""
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                        r"no such vector|Can't evaluate", line)]
    if done.returncode or bad:
        raise BenchError(f"{name}: ngspice failed ({done.returncode}): {bad[:2]}")
    return log


def value(log, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"'{name}' printed {len(found)} times")
    return float(found[0])


def deck(title, circuit, body, klu=False):
    lines = [title, circuit, *body]
    if klu:
        lines.insert(2, ".option klu")
    return "\n".join(lines) + "\n.end\n"


# ---------------------------------------------------------------- operating point

def transient(folder, circuit, tag):
    """f0, V01 and the averaged core current of one side, from a transient."""
    body = [
        f".include {HERE / 'startup_noise.inc'}",
        "xnoise tank_p tank_n startup_noise_0n",
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        "save v(tank_p) v(tank_n) v(emit_p) v(emit_n) l.xind.le_p#branch l.xind.le_n#branch",
        f"tran 0.49p {TRAN_STOP:g} 0 0.49p",
        "let tail = (l.xind.le_p#branch + l.xind.le_n#branch) / 2",
        "let tank = v(tank_p) - v(tank_n)",
        "let port_p = v(tank_p) - v(emit_p)",
        "let port_n = v(tank_n) - v(emit_n)",
        f"wrdata tran_{tag} tank port_p port_n tail", ".endc"]
    simulate(folder, f"tran_{tag}", deck(f"phase noise transient {tag}", circuit, body, klu=True))
    record = waves.read_wrdata(folder / f"tran_{tag}")
    time = record["time"]
    centres, freqs = oscillation.frequency_windows(time, record["tank"], time[0])
    f0 = oscillation.final_value(centres, freqs, last=FINAL_SPAN)
    start, stop = time[-1] - FINAL_SPAN, time[-1]
    v01 = np.mean([phase_noise.fundamental_amplitude(time, record[port], f0, start, stop)
                   for port in ("port_p", "port_n")])
    final = time >= start
    current = np.trapezoid(record["tail"][final], time[final]) / (time[final][-1] - time[final][0])
    return f0, float(v01), float(current)


def matched_reference(folder, circuit, tag, current):
    """Bench reference current whose DC core current equals the oscillating average."""
    scales = [0.6, 0.8, 1.0, 1.2, 1.4, 1.7, 2.0]
    body = [".control"]
    for index, scale in enumerate(scales):
        body += [f"alterparam iref_set = {IREF * scale:g}", "reset", "op",
                 f"let tail{index} = (l.xind.le_p#branch + l.xind.le_n#branch) / 2",
                 f"print tail{index}"]
    body.append(".endc")
    log = simulate(folder, f"op_{tag}", deck(f"phase noise bias sweep {tag}", circuit, body))
    tails = np.array([value(log, f"tail{index}") for index in range(len(scales))])
    if np.any(np.diff(tails) <= 0):
        raise BenchError(f"core current does not rise with the reference: {tails}")
    if not tails[0] <= current <= tails[-1]:
        raise BenchError(f"oscillating core current {current:.4g} A is outside the DC range "
                         f"{tails[0]:.4g} to {tails[-1]:.4g} A")
    return IREF * float(np.interp(current, tails, scales))


# ---------------------------------------------------------------- noise at the C1 port

def port_noise(folder, circuit, tag, f0, probes=()):
    """Per-side Norton noise current density at the C1 port, and the op values probed.
    The circuit must hold the nodes tank_p, emit_p, tank_n and emit_n."""
    frequencies = f"lin 3 {0.98 * f0:.6g} {1.02 * f0:.6g}"
    body = [
        "iinj_p emit_p tank_p dc 0 ac 1",
        "iinj_n emit_n tank_n dc 0 ac 1 180",
        "edm  port_dm  0       tank_p emit_p 0.5",
        "edn  port_dmx port_dm tank_n emit_n -0.5",
        ".control", "op"]
    body += [f"print {probe}" for probe in probes]
    body += [f"ac {frequencies}", "let zhalf = mag(v(port_dmx))", "print zhalf",
             f"noise v(port_dmx) iinj_p {frequencies}", "setplot noise1", "print onoise_spectrum", ".endc"]
    log = simulate(folder, f"noise_{tag}", deck(f"phase noise at the C1 port {tag}", circuit, body))
    zhalf = vector(log, "zhalf")
    onoise = vector(log, "onoise_spectrum")
    in2 = 2.0 * onoise**2 / zhalf**2
    if not np.all(np.isfinite(in2)) or np.any(in2 <= 0):
        raise BenchError(f"noise current at the C1 port is not finite: {in2}")
    probed = {probe: value(log, probe) for probe in probes}
    return float(in2[1]), float(in2.max() / in2.min()), probed


def vector(log, name):
    rows = re.findall(rf"(?m)^\d+\s+\S+\s+(\S+)\s*$", section(log, name))
    if len(rows) != 3:
        raise BenchError(f"'{name}' printed {len(rows)} points, expected 3")
    return np.array([float(row.rstrip(",")) for row in rows])


def section(log, name):
    match = re.search(rf"Index\s+frequency\s+{re.escape(name)}\s*\n-+\n(.*?)(?:\n\s*\n|\Z)", log, re.S)
    if not match:
        raise BenchError(f"no printed vector '{name}'")
    return match.group(1)


# ---------------------------------------------------------------- capacitances

def capacitance_probes():
    probes = [f"@q.xcore.{device}_p.qnpn13g2[{part}]" for device in Q1 for part in ("cbe", "cbex")]
    probes += ["@c.xcore.xc1_p.c1[capacitance]", "@c.xcore.xc2.c1[capacitance]"]
    return probes


def c1_c2(probed):
    """C1: MIM plus Q1's base-emitter capacitance. C2: the differential MIM
    doubled to the virtual ground, plus the emitter's wire load."""
    c1 = probed["@c.xcore.xc1_p.c1[capacitance]"]
    c1 += sum(probed[f"@q.xcore.{device}_p.qnpn13g2[{part}]"] for device in Q1 for part in ("cbe", "cbex"))
    c2 = 2.0 * probed["@c.xcore.xc2.c1[capacitance]"] + 10e-15
    return c1, c2


# ---------------------------------------------------------------- bench

def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    circuit_base = "\n".join([f".include {header}", f".include {netlist}",
                              f".include {HERE / 'oscillator.inc'}"])
    results = []
    for band, vtune in POINTS:
        tag = f"b{band}_v{str(vtune).replace('.', 'p')}"
        circuit = circuit_base + f"\n.param band={band} vtune={vtune} iref_set={IREF:g}"
        f0, v01, current = transient(folder, circuit, tag)
        iref = matched_reference(folder, circuit, tag, current)
        circuit = circuit_base + f"\n.param band={band} vtune={vtune} iref_set={iref:g}"
        in2, spread, probed = port_noise(folder, circuit, tag, f0, capacitance_probes())
        c1, c2 = c1_c2(probed)
        pn = phase_noise.colpitts_pn_dbc(in2, v01, c1, c2)
        results.append((pn, tag, in2, v01, c1, c2))
        print(f"pn_{tag}_dbc = {pn:.2f}")
        print(f"f0_{tag}_ghz = {f0 / 1e9:.3f}")
        print(f"core_ma_{tag} = {current * 1e3:.3f}")
        print(f"iref_ua_{tag} = {iref * 1e6:.1f}")
        print(f"in2_{tag}_a2hz = {in2:.4g}")
        print(f"in2_spread_{tag} = {spread:.3f}")
        print(f"v01_{tag}_v = {v01:.4f}")
        print(f"c1_{tag}_ff = {c1 * 1e15:.1f}")
        print(f"c2_{tag}_ff = {c2 * 1e15:.1f}")

    pn, tag, in2, v01, c1, c2 = max(results)
    print(f"worst point: {tag}")
    print(f"in2_a2hz = {in2:.4g}")
    print(f"v01_v = {v01:.4f}")
    print(f"c1_ff = {c1 * 1e15:.1f}")
    print(f"c2_ff = {c2 * 1e15:.1f}")
    print(f"pn_dbc = {pn:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        sys.exit(f"phase_noise: {error}")
