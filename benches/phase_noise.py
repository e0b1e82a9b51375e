# ----------------------------------------------------------------------------
# phase_noise.py   phase-noise estimates at the oscillation operating point
# ----------------------------------------------------------------------------
"""L(1 MHz) of the oscillator, estimated from .noise at the operating point
whose DC core current equals the oscillating average. ngspice has no
periodic noise analysis and its devices are silent in a transient, so each
figure is an estimate and says so. At both bands and both tuning ends:

  pn_dbc       equation (1) of "SiGe BiCMOS 65-GHz BPSK Transmitter and 30 to
               122 GHz LC-Varactor VCOs" (section "Low-Noise Design
               Methodology"): In^2 of one side at the C1 port, V01 the tank
               swing of one side against the centre tap, C1 and C2 from the
               admittance between the core's nodes at 24 GHz
  pn_tank_dbc  the noise current across the differential tank over the
               tank's capacitance, half the slope of its susceptance near
               f0, and the differential amplitude
  pn_fm_dbc    low-frequency noise of the varactor gate bias on the
               steepest tuning slope of the band: the small-signal
               resonance against vtune finds the steepest point, and two
               kicked transients 0.2 V apart around it give the slope
  pn_vb1_dbc   low-frequency noise of the centre tap vb1 on df/dvb1, which
               two kicked transients at the steepest point with the
               reference 5% apart give, with vb1 read from each
  pn_total_dbc power sum of pn_tank_dbc, pn_fm_dbc and pn_vb1_dbc

Each printed figure is the worst of the four points."""
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from vco24meas import oscillation, phase_noise, waves
from vco24meas.ngspice import SimulationError, printed, run

HERE = pathlib.Path(__file__).resolve().parent
POINTS = [(0, 0.0), (0, 1.2), (1, 0.0), (1, 1.2)]
IREF = 200e-6
STEP = 0.24e-12
TRAN_STOP = 6e-9
SLOPE_STOP = 2e-9
SLOPE_FINAL = 1e-9
SLOPE_SPAN = 0.2
BIAS_SPAN = 0.05
WINDOW = 1e-9
FINAL_SPAN = 2e-9
OFFSET = 1e6
SWEEP = [round(0.1 * k, 1) for k in range(13)]
PORTS = ["tank_p", "emit_p", "tank_n", "emit_n"]
# The core's own tank pins, behind the drawn tank line, carry C1.
CORE_PORTS = ["tank_p_core", "emit_p", "tank_n_core", "emit_n"]
SIBLINGS = ["vco24_core", "vco24_tune", "vco24_ind", "vco24_bias", "vco24_buffer"]
# The bias cell's running levels at tt. Without them the running operating
# point failed in 2 of the 10 mismatch samples, on the replica.
RUNNING_NODESET = (".nodeset v(xbias.base)=1.80 v(xbias.gate2)=1.44 v(xbias.pgate)=1.47 v(xbias.mdrain)=0.75"
                   " v(xbias.xnode)=1.08 v(xbias.replica_e)=0.33 v(xbias.sink)=1.52 v(xbias.bfeed)=2.12"
                   " v(xbias.upfeed)=2.43")


class BenchError(RuntimeError):
    pass


def deck(title, circuit, body):
    lines = [title, circuit] + list(body)
    return "\n".join(lines) + "\n.end\n"


# ---------------------------------------------------------------- oscillation

def transient(folder, circuit, tag, stop=TRAN_STOP, span=FINAL_SPAN):
    """f0, the tank swing of each side, the differential amplitude and the
    averaged core current over the last span of a kicked transient. The
    drift between the two halves of that span needs a span of two windows."""
    body = [
        "ikick tank_n tank_p pulse(0 30m 50p 2p 2p 8p 1)",
        RUNNING_NODESET,
        ".control", "set num_threads=1",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        f"write tran_{tag}.raw v(tank_p) v(tank_n) v(vb1) l.xind.le_p#branch l.xind.le_n#branch",
        ".endc"]
    # No KLU: with it the running operating point failed at tt, 27 C, and in
    # every mismatch sample, and the transients take no longer without it.
    run(folder, f"tran_{tag}", deck(f"phase noise transient {tag}", circuit, body))
    record = waves.read_raw(folder / f"tran_{tag}.raw")
    time = record["time"]
    tank = record["v(tank_p)"] - record["v(tank_n)"]
    centres, freqs = oscillation.frequency_windows(time, tank, time[0], WINDOW)
    simulated = oscillation.final_value(centres, freqs, last=span)
    stop = time[-1]
    start = stop - span

    def amplitude(signal, first, last):
        return phase_noise.fundamental_amplitude(time, signal, simulated, first, last)

    def current(first, last):
        inside = (time >= first) & (time <= last)
        tail = 0.5 * (record["i(l.xind.le_p)"] + record["i(l.xind.le_n)"])
        return float(np.trapezoid(tail[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    v01 = np.mean([amplitude(record[f"v(tank_{side})"] - record["v(vb1)"], start, stop) for side in "pn"])
    v0 = amplitude(tank, start, stop)
    drift = None
    if span >= 2 * WINDOW:
        middle = stop - WINDOW
        drift = max(abs(amplitude(tank, middle, stop) / amplitude(tank, start, middle) - 1.0),
                    abs(current(middle, stop) / current(start, middle) - 1.0))
    settled = (time >= start) & (time <= stop)
    vb1 = float(np.trapezoid(record["v(vb1)"][settled], time[settled]) / (time[settled][-1] - time[settled][0]))
    return {"f0": phase_noise.trapezoid_frequency(simulated, STEP), "f_simulated": simulated, "vb1": vb1,
            "v01": float(v01), "v0": float(v0), "current": current(start, stop), "drift": drift}


def matched_reference(folder, circuit, tag, current):
    """Bench reference current whose DC core current equals the oscillating average."""
    scales = [0.6, 0.8, 1.0, 1.2, 1.4, 1.7, 2.0]
    body = [".control", "set num_threads=1"]
    for index, scale in enumerate(scales):
        body += [f"alterparam iref_set = {IREF * scale:g}", "reset", "op",
                 f"let tail{index} = (l.xind.le_p#branch + l.xind.le_n#branch) / 2",
                 f"print tail{index}"]
    body.append(".endc")
    log = run(folder, f"op_{tag}", deck(f"phase noise bias sweep {tag}", circuit, body))
    tails = np.array([printed(log, f"tail{index}") for index in range(len(scales))])
    if np.any(np.diff(tails) <= 0):
        raise BenchError(f"core current does not rise with the reference: {tails}")
    if not tails[0] <= current <= tails[-1]:
        raise BenchError(f"oscillating core current {current:.4g} A is outside the DC range "
                         f"{tails[0]:.4g} to {tails[-1]:.4g} A")
    return IREF * float(np.interp(current, tails, scales))


# ---------------------------------------------------------------- small-signal runs

def port_noise(folder, circuit, tag, f0, port, nodes=PORTS):
    """Norton noise current density near f0 at one port, and its spread over
    f0 +- 2%. Port "c1" is one side's C1 port between nodes (tank, emitter,
    tank, emitter), driven in antiphase with the other so that the common
    mode drops out; "tank" is the differential tank at tank_p and tank_n."""
    frequencies = f"lin 3 {0.98 * f0:.6g} {1.02 * f0:.6g}"
    tank_p, emit_p, tank_n, emit_n = nodes
    if port == "c1":
        body = [f"iinj_p {emit_p} {tank_p} dc 0 ac 1", f"iinj_n {emit_n} {tank_n} dc 0 ac 1 180",
                f"edm  port_dm  0       {tank_p} {emit_p} 0.5",
                f"edn  port_out port_dm {tank_n} {emit_n} -0.5"]
        source, output, share = "iinj_p", "v(port_out)", 2.0
    elif port == "tank":
        body = ["iinj tank_n tank_p dc 0 ac 1", "edm port_out 0 tank_p tank_n 1"]
        source, output, share = "iinj", "v(port_out)", 1.0
    else:
        raise BenchError(f"unknown port {port!r}")
    body += [".control", "set num_threads=1",
             f"ac {frequencies}", f"write z{port}_{tag}.raw {output}",
             f"noise {output} {source} {frequencies}", "setplot noise1",
             f"write n{port}_{tag}.raw onoise_spectrum", ".endc"]
    run(folder, f"noise_{port}_{tag}", deck(f"noise at the {port} port {tag}", circuit, body))
    impedance = np.abs(waves.read_raw(folder / f"z{port}_{tag}.raw")[output])
    noise = np.real(waves.read_raw(folder / f"n{port}_{tag}.raw")["onoise_spectrum"])
    # In the antiphase drive each side's share of the output noise is half.
    in2 = share * noise**2 / impedance**2
    if in2.size != 3 or not np.all(np.isfinite(in2)) or np.any(in2 <= 0):
        raise BenchError(f"noise current at the {port} port is not three finite points: {in2}")
    return float(in2[1]), float(in2.max() / in2.min())


def feedback_capacitances(folder, circuit, tag, f0, nodes=PORTS):
    """C1 and C2 from the short-circuit admittance between the core's nodes.

    A unit current into each of tank_p, emit_p, tank_n and emit_n in turn
    gives the impedance matrix, whose inverse holds the direct admittance
    between each pair. C1 is the base-emitter one, device and MIM together;
    C2 is the emitter-to-emitter one doubled, to the virtual ground. The
    emitters' few fF to ground are left out, which is well under 1% of C2."""
    body = [f"iport{k} 0 {node} dc 0 ac 0" for k, node in enumerate(nodes)]
    body += [".control", "set num_threads=1"]
    for k in range(len(nodes)):
        body += [f"alter iport{j} acmag = {1 if j == k else 0}" for j in range(len(nodes))]
        body += [f"ac lin 1 {f0:.6g} {f0:.6g}",
                 f"write yport{k}_{tag}.raw " + " ".join(f"v({node})" for node in nodes)]
    body.append(".endc")
    run(folder, f"ports_{tag}", deck(f"core admittance {tag}", circuit, body))
    impedance = np.empty((4, 4), dtype=complex)
    for k in range(len(nodes)):
        record = waves.read_raw(folder / f"yport{k}_{tag}.raw")
        impedance[:, k] = [record[f"v({node})"][0] for node in nodes]
    admittance = np.linalg.inv(impedance)
    omega = 2.0 * np.pi * f0
    c1 = -np.imag(admittance[0, 1]) / omega
    c1_other = -np.imag(admittance[2, 3]) / omega
    c2 = -2.0 * np.imag(admittance[1, 3]) / omega
    if min(c1, c1_other, c2) <= 0:
        raise BenchError(f"feedback capacitances are not positive: C1 {c1:.3g}, {c1_other:.3g}, C2 {c2:.3g}")
    return 0.5 * (c1 + c1_other), c2


def tuning_shape(folder, circuit, band, near):
    """Small-signal resonance of the differential tank at each sweep point."""
    body = ["itank tank_n tank_p dc 0 ac 1", ".control", "set num_threads=1"]
    for k, vtune in enumerate(SWEEP):
        body += [f"alter vtn dc = {vtune}", "ac lin 241 16e9 32e9",
                 f"write sweep{k}_b{band}.raw v(tank_p) v(tank_n)"]
    body.append(".endc")
    run(folder, f"sweep_b{band}", deck(f"small-signal tuning of band {band}", circuit, body))
    found = []
    for k in range(len(SWEEP)):
        record = waves.read_raw(folder / f"sweep{k}_b{band}.raw")
        impedance = record["v(tank_p)"] - record["v(tank_n)"]
        found.append(phase_noise.resonance(record["frequency"], 1.0 / impedance, near=near))
    return np.array(found)


def gate_noise(folder, circuit, band, vtune):
    """Noise density at the offset of the varactors' mean gate voltage less vtune."""
    body = ["egate_p gate_half 0       xtune.gate_p 0 0.5",
            "egate_n gate_mean gate_half xtune.gate_n 0 0.5",
            "egate   gate_fm   gate_mean vtune        0 -1",
            ".control", "set num_threads=1", f"alter vtn dc = {vtune}", "alter vtn acmag = 1",
            f"noise v(gate_fm) vtn lin 1 {OFFSET:g} {OFFSET:g}", "setplot noise1",
            "let gate_vn = onoise_spectrum", "print gate_vn", ".endc"]
    log = run(folder, f"gate_b{band}", deck(f"gate-bias noise of band {band}", circuit, body))
    return printed(log, "gate_vn")


def node_noise(folder, circuit, tag, node):
    """Noise density of one node voltage at the offset."""
    body = [".control", "set num_threads=1", "alter vtn acmag = 1",
            f"noise v({node}) vtn lin 1 {OFFSET:g} {OFFSET:g}", "setplot noise1",
            "let node_vn = onoise_spectrum", "print node_vn", ".endc"]
    log = run(folder, f"noise_{tag}", deck(f"{node} noise {tag}", circuit, body))
    return printed(log, "node_vn")


# ---------------------------------------------------------------- bench

def siblings(netlist):
    """Schematics of the oscillator's blocks that the netlist lacks, as when
    a configuration lists the drawn core alone."""
    text = pathlib.Path(netlist).read_text()
    return [HERE.parent / "spice" / f"{name}.sp" for name in SIBLINGS
            if not re.search(rf"(?im)^\s*\.subckt\s+{name}\s", text)]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    base = "\n".join([f".include {header}", f".include {netlist}"]
                     + [f".include {path}" for path in siblings(netlist)]
                     + [f".include {HERE.parent / 'spice' / 'vco24_core_wiring.inc'}",
                        f".include {HERE / 'oscillator.inc'}"])

    def circuit(band, vtune, iref=IREF):
        return base + f"\n.param band={band} vtune={vtune} iref_set={iref:g}"

    points = {}
    for band, vtune in POINTS:
        tag = f"b{band}_v{str(vtune).replace('.', 'p')}"
        run_values = transient(folder, circuit(band, vtune), tag)
        iref = matched_reference(folder, circuit(band, vtune), tag, run_values["current"])
        in2, spread = port_noise(folder, circuit(band, vtune, iref), tag, run_values["f_simulated"], "c1",
                                 CORE_PORTS)
        in2_tank, spread_tank = port_noise(folder, circuit(band, vtune, iref), tag,
                                           run_values["f_simulated"], "tank")
        c1, c2 = feedback_capacitances(folder, circuit(band, vtune, iref), tag, run_values["f_simulated"],
                                       CORE_PORTS)
        tank = waves.read_raw(folder / f"ztank_{tag}.raw")
        capacitance = phase_noise.slope_capacitance(np.real(tank["frequency"]), tank["v(port_out)"])
        points[(band, vtune)] = dict(run_values, tag=tag, iref=iref, in2=in2, spread=spread,
                                     in2_tank=in2_tank, spread_tank=spread_tank, c1=c1, c2=c2,
                                     ctank=capacitance,
                                     pn=phase_noise.colpitts_pn_dbc(in2, run_values["v01"], c1, c2, OFFSET),
                                     pn_tank=phase_noise.tank_pn_dbc(in2_tank, capacitance,
                                                                     run_values["v0"], OFFSET))

    fm = {}
    for band in (0, 1):
        low, high = points[(band, 0.0)]["f0"], points[(band, 1.2)]["f0"]
        shape = tuning_shape(folder, circuit(band, 0.0), band, 0.5 * (low + high))
        _, where = phase_noise.steepest_slope(SWEEP, shape, low, high)
        where = min(max(where, 0.5 * SLOPE_SPAN), 1.2 - 0.5 * SLOPE_SPAN)
        ends = [round(where + sign * 0.5 * SLOPE_SPAN, 3) for sign in (-1, 1)]
        found = [transient(folder, circuit(band, vtune), f"b{band}_slope{k}", SLOPE_STOP, SLOPE_FINAL)["f0"]
                 for k, vtune in enumerate(ends)]
        slope = (found[1] - found[0]) / SLOPE_SPAN
        vn = gate_noise(folder, circuit(band, 0.0), band, round(where, 3))
        biased = [transient(folder, circuit(band, round(where, 3), IREF * (1 + sign * BIAS_SPAN)),
                            f"b{band}_bias{k}", SLOPE_STOP, SLOPE_FINAL) for k, sign in enumerate((-1, 1))]
        if biased[1]["vb1"] <= biased[0]["vb1"]:
            raise BenchError(f"vb1 does not rise with the reference in band {band}: "
                             f"{biased[0]['vb1']:.4f} V, {biased[1]['vb1']:.4f} V")
        bias_slope = (biased[1]["f0"] - biased[0]["f0"]) / (biased[1]["vb1"] - biased[0]["vb1"])
        vb1_vn = node_noise(folder, circuit(band, round(where, 3)), f"vb1_b{band}", "vb1")
        fm[band] = (phase_noise.power_sum_dbc(phase_noise.fm_pn_dbc(slope, vn, OFFSET),
                                              phase_noise.fm_pn_dbc(bias_slope, vb1_vn, OFFSET)),
                    phase_noise.fm_pn_dbc(slope, vn, OFFSET), phase_noise.fm_pn_dbc(bias_slope, vb1_vn, OFFSET))
        print(f"slope_b{band}_ghz_per_v = {slope / 1e9:.3f}")
        print(f"steepest_vtune_b{band}_v = {where:.2f}")
        print(f"gate_vn_b{band}_nv = {vn * 1e9:.3f}")
        print(f"vb1_slope_b{band}_mhz_per_mv = {bias_slope / 1e9:.4f}")
        print(f"vb1_vn_b{band}_nv = {vb1_vn * 1e9:.3f}")
        print(f"pn_fm_b{band}_dbc = {fm[band][1]:.2f}")
        print(f"pn_vb1_b{band}_dbc = {fm[band][2]:.2f}")

    for (band, vtune), point in points.items():
        point["pn_total"] = phase_noise.power_sum_dbc(point["pn_tank"], fm[band][0])
        tag = point["tag"]
        print(f"f0_{tag}_ghz = {point['f0'] / 1e9:.4f}")
        print(f"core_ma_{tag} = {point['current'] * 1e3:.3f}")
        print(f"iref_ua_{tag} = {point['iref'] * 1e6:.1f}")
        print(f"settle_drift_{tag}_pct = {point['drift'] * 100:.3f}")
        print(f"in2_{tag}_a2hz = {point['in2']:.4g}")
        print(f"in2_spread_{tag} = {point['spread']:.3f}")
        print(f"in2_tank_{tag}_a2hz = {point['in2_tank']:.4g}")
        print(f"in2_tank_spread_{tag} = {point['spread_tank']:.3f}")
        print(f"v01_{tag}_v = {point['v01']:.4f}")
        print(f"v0_{tag}_v = {point['v0']:.4f}")
        print(f"c1_{tag}_ff = {point['c1'] * 1e15:.1f}")
        print(f"c2_{tag}_ff = {point['c2'] * 1e15:.1f}")
        print(f"ctank_{tag}_ff = {point['ctank'] * 1e15:.1f}")
        print(f"pn_{tag}_dbc = {point['pn']:.2f}")
        print(f"pn_tank_{tag}_dbc = {point['pn_tank']:.2f}")
        print(f"pn_total_{tag}_dbc = {point['pn_total']:.2f}")

    worst = max(points.values(), key=lambda point: point["pn"])
    print(f"worst point of equation (1): {worst['tag']}")
    print(f"in2_a2hz = {worst['in2']:.4g}")
    print(f"v01_v = {worst['v01']:.4f}")
    print(f"c1_ff = {worst['c1'] * 1e15:.1f}")
    print(f"c2_ff = {worst['c2'] * 1e15:.1f}")
    print(f"pn_dbc = {worst['pn']:.2f}")
    print(f"pn_tank_dbc = {max(point['pn_tank'] for point in points.values()):.2f}")
    print(f"pn_fm_dbc = {max(value[1] for value in fm.values()):.2f}")
    print(f"pn_vb1_dbc = {max(value[2] for value in fm.values()):.2f}")
    print(f"pn_total_dbc = {max(point['pn_total'] for point in points.values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, ValueError, KeyError, OSError) as error:
        sys.exit(f"phase_noise: {error}")
