# ----------------------------------------------------------------------------
# bias_loop.py   phase margin of the bias cell's reference loop
# ----------------------------------------------------------------------------
"""Loop gain by Tian's method on the netlist that signoff supplies. The
probe's 0 V and 0 A sources are written into a copy of the subcircuit, so
the product netlist never holds them."""
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

CELL = "vco24_bias"
TIMEOUT = 600

# The reference loop runs replica collector, level shift, helper, centre tap,
# replica. It is broken at the level shift's gate.
BREAK_NET = "xnode"
BREAK_LOADS = ["xm_shift"]

# Bias cell with bias_en held high, loaded by the core, the tank inductors
# and the tuning network. The low band at vtune 0 V, the default, puts the
# most capacitance on the centre tap; band and vtune follow a row's at.
LOAD = """\
vdd       vdd       0         {vdd}
vdig      vdd_dig   0         {vdd_dig}
iref_ref  ref_d     0         200u
xmref     ref_d     ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmout     iref      ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
ven       en_src    0         {vdd_dig}
rbias_en  en_src    bias_en   50
vtune     vtune     0         {vtune}
vband     band_q    0         {band*vdd_dig}
xbias vdd 0 iref bias_en vb1 vb2 casc_p casc_n vco24_bias
xcore vdd 0 tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind  tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune
"""


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- probe insertion

def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_nodes(tokens):
    """Indices of the node tokens of an instance line."""
    name = tokens[0].lower()
    if name[0] in "rcvil":
        return [1, 2]
    if name[0] in "ge":
        return [1, 2, 3, 4]
    if name[0] == "x":
        plain = [i for i, token in enumerate(tokens) if "=" not in token]
        return plain[1:-1]
    raise BenchError(f"instance '{tokens[0]}' of an unexpected kind")


def insert_probe(netlist, cell, net, loads, ground="vss"):
    """Copy of netlist with Tian's probe in cell, between net and the
    terminals of the load instances that touch it."""
    lines = logical_lines(netlist)
    starts = [i for i, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(starts) != 1:
        raise BenchError(f"subcircuit {cell} found {len(starts)} times")
    start = starts[0]
    stop = next((i for i in range(start, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if stop is None:
        raise BenchError(f"subcircuit {cell} has no .ends")

    header = lines[start].split()
    if ground.lower() not in [token.lower() for token in header[2:]]:
        raise BenchError(f"{cell} has no port {ground}")
    body = lines[start + 1:stop]
    touching = set()
    for line in body:
        tokens = line.split()
        if tokens and tokens[0][0].isalpha():
            touching.update(tokens[index].lower() for index in instance_nodes(tokens))
    if net.lower() not in touching:
        raise BenchError(f"net '{net}' is not in {cell}")

    probed = f"{net}_probe"
    if probed.lower() in touching:
        raise BenchError(f"net '{probed}' already exists in {cell}")
    wanted = {load.lower() for load in loads}
    moved = set()
    for index, line in enumerate(body):
        tokens = line.split()
        if not tokens or tokens[0].lower() not in wanted:
            continue
        hits = [i for i in instance_nodes(tokens) if tokens[i].lower() == net.lower()]
        if not hits:
            raise BenchError(f"instance '{tokens[0]}' does not touch net '{net}'")
        for i in hits:
            tokens[i] = probed
        body[index] = " ".join(tokens)
        moved.add(tokens[0].lower())
    if moved != wanted:
        raise BenchError(f"load instances not found in {cell}: {sorted(wanted - moved)}")

    probe = [f"vloop_probe {probed} {net} dc 0 ac 0",
             f"iloop_probe {ground} {probed} dc 0 ac 0"]
    return "\n".join(lines[:start + 1] + body + probe + lines[stop:]) + "\n"


# ---------------------------------------------------------------- loop gain

def tian(v_probe, v_driver, i_source):
    """Loop gain from the two runs. Run 1 drives the probe's voltage source:
    Tv = -v(driver) / v(probe). Run 2 injects 1 A into the probe side, and
    i_source, the current through the voltage source, is the part that
    enters the driver side: Ti = i_source / (1 - i_source)."""
    tv = -v_driver / v_probe
    ti = i_source / (1.0 - i_source)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(freq, loop):
    """Phase margin in degrees at the first unity-gain crossing from above,
    with the unity-gain frequency. Fails if the loop has no gain at the first
    point or never crosses unity."""
    freq = np.asarray(freq, float)
    loop = np.asarray(loop, complex)
    if freq.ndim != 1 or freq.size < 3 or loop.shape != freq.shape:
        raise BenchError("loop gain needs matching frequency and gain vectors")
    if not np.all(np.isfinite(loop)) or not np.all(np.diff(freq) > 0):
        raise BenchError("loop gain is not finite or frequencies do not rise")
    gain_db = 20 * np.log10(np.abs(loop))
    if gain_db[0] <= 0 or abs(np.angle(loop[0], deg=True)) > 45:
        raise BenchError(f"loop has {gain_db[0]:.1f} dB and "
                         f"{np.angle(loop[0], deg=True):.0f} deg at {freq[0]:.3g} Hz: not a negative-feedback loop")
    below = np.nonzero(gain_db <= 0)[0]
    if below.size == 0:
        raise BenchError("loop gain never falls to unity")
    k = below[0]
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    fraction = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    unity = 10 ** (x0 + fraction * (x1 - x0))
    phase = np.unwrap(np.angle(loop))
    at_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180.0 + np.degrees(at_unity), unity


# ---------------------------------------------------------------- ngspice

def simulate(folder, name, text):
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
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"'{name}' printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"'{name}' is not a number: {found[0]}") from None


def read_ac(path, count):
    """wrdata of complex vectors with one frequency column (wr_singlescale),
    then the real and imaginary parts of each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path.name}: {error}") from None
    if data.shape[1] != 1 + 2 * count or data.shape[0] < 3:
        raise BenchError(f"{path.name} holds {data.shape[1]} columns, expected {1 + 2 * count}")
    freq = data[:, 0]
    return freq, [data[:, 2 * k + 1] + 1j * data[:, 2 * k + 2] for k in range(count)]


def loop_deck(includes, cell_path, load, instance, net, shown=(), start=1e5, stop=1e11):
    probed = f"{instance}.{net}_probe"
    driver = f"{instance}.{net}"
    source = f"@v.{instance}.vloop_probe[acmag]"
    current = f"@i.{instance}.iloop_probe[acmag]"
    lines = ["bias loop gain by Tian's method", *includes, f".include {cell_path}", load,
             ".control", "set num_threads=1", "set wr_singlescale", "op",
             *[f"let {node}_v = v({node})\nprint {node}_v" for node in shown],
             f"alter {source}=1", f"ac dec 40 {start:g} {stop:g}",
             f"wrdata loop_v.data v({probed}) v({driver})",
             f"alter {source}=0", f"alter {current}=1", f"ac dec 40 {start:g} {stop:g}",
             f"wrdata loop_i.data i(v.{instance}.vloop_probe)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(folder, includes, netlist, load, instance="xbias", cell=CELL, net=BREAK_NET,
            loads=BREAK_LOADS, shown=("vb1", "vb2"), start=1e5, stop=1e11):
    folder = pathlib.Path(folder)
    cell_path = folder / "probed_cells.spice"
    cell_path.write_text(insert_probe(netlist, cell, net, loads))
    log = simulate(folder, "loop", loop_deck(includes, cell_path, load, instance, net, shown, start, stop))
    freq, (v_probe, v_driver) = read_ac(folder / "loop_v.data", 2)
    freq_i, (i_source,) = read_ac(folder / "loop_i.data", 1)
    if not np.allclose(freq, freq_i):
        raise BenchError("the two ac runs have different frequencies")
    loop = tian(v_probe, v_driver, i_source)
    margin, unity = phase_margin(freq, loop)
    return margin, unity, 20 * np.log10(abs(loop[0])), log


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    band = float(os.environ.get("SIGNOFF_BAND", "0"))
    vtune = float(os.environ.get("SIGNOFF_VTUNE", "0"))
    includes = [f".include {header}", f".param band={band:g} vtune={vtune:g}"]
    margin, unity, dc_gain, log = measure(folder, includes, netlist, LOAD)
    print(f"vb1_v = {value(log, 'vb1_v'):.4f}")
    print(f"vb2_v = {value(log, 'vb2_v'):.4f}")
    print(f"dc_gain_db = {dc_gain:.1f}")
    print(f"unity_gain_mhz = {unity / 1e6:.1f}")
    print(f"phase_margin_deg = {margin:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        sys.exit(f"bias_loop: {error}")
