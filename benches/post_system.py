# ----------------------------------------------------------------------------
# post_system.py   start-up, ready and LO figures of a system run
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from vco24meas import oscillation, phase_noise, power, stress, waves

HERE = pathlib.Path(__file__).resolve().parent
FINAL_SPAN = 10e-9
FREQUENCY_TOLERANCE = 5e6
AMPLITUDE_TOLERANCE_DB = 1.0
REPLICA = "i(@q.xdut.xbias.xq_replica.qnpn13g2[ic])"


def rising_edge(time, signal, level, name):
    edges = oscillation.crossings(time, signal - level, "rising")
    if edges.size == 0:
        raise ValueError(f"{name} never rises through {level:.3f} V")
    return float(edges[0])


def startup(time, tank, start):
    """Final frequency and amplitude, the settle times from start, and the
    windows with their errors."""
    centres, freqs = oscillation.frequency_windows(time, tank, start)
    frequency = oscillation.final_value(centres, freqs, last=FINAL_SPAN)
    freq_settle = oscillation.settle_time(centres, freqs, frequency, FREQUENCY_TOLERANCE, start)
    _, amps = oscillation.amplitude_windows(time, tank, start)
    amplitude = oscillation.final_value(centres, amps, last=FINAL_SPAN)
    amp_settle = oscillation.settle_time(centres, amps, amplitude, AMPLITUDE_TOLERANCE_DB, start,
                                         relative_db=True)
    with np.errstate(divide="ignore", invalid="ignore"):
        windows = [(centre - start, (freq - frequency) / 1e6, 20 * np.log10(amp / amplitude))
                   for centre, freq, amp in zip(centres, freqs, amps)]
    return frequency, amplitude, freq_settle, amp_settle, windows


def mean_over(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def main(folder):
    record = waves.read_raw(folder / "system.raw")
    step = waves.pinned_step(folder / "run.sp")
    time = record["time"]
    logic_high = float(np.max(record["v(en)"]))

    enable = rising_edge(time, record["v(en)"], logic_high / 2, "en")
    core = rising_edge(time, record["v(xdut.core_en)"], logic_high / 2, "core_en")
    ready = rising_edge(time, record["v(ready)"], logic_high / 2, "ready")

    tank = record["v(xdut.tank_p)"] - record["v(xdut.tank_n)"]
    simulated, amplitude, freq_settle, amp_settle, windows = startup(time, tank, core)
    start_met = core + max(freq_settle, amp_settle)
    stop = time[-1]
    lo = record["v(lo_p)"] - record["v(lo_n)"]
    lo_dbm = power.tone_dbm(time, lo, simulated, stop - FINAL_SPAN, stop, load=100.0)

    supply = -record["v(vdd_s)"] * record["i(vdd)"] - record["v(vdig_s)"] * record["i(vdig)"]
    table = stress.read_probe_table(HERE / "probes.tsv")
    hbt, vce = stress.device_peaks(record, table, "vce")
    mos, vox = stress.device_peaks(record, table, "vox")

    print("window after core enable (ns), frequency error (MHz), amplitude error (dB)")
    for centre, error, level in windows:
        print(f"  {centre * 1e9:5.1f} {error:+9.3f} {level:+7.3f}")
    print(f"core_enable_ns = {(core - enable) * 1e9:.3f}")
    print(f"tank_amplitude_v = {amplitude:.4f}")
    print(f"amp_settle_ns = {amp_settle * 1e9:.3f}")
    print(f"freq_settle_ns = {freq_settle * 1e9:.3f}")
    print(f"ready_ns = {(ready - enable) * 1e9:.3f}")
    print(f"ready_margin_ns = {(ready - start_met) * 1e9:.3f}")
    print(f"lo_simulated_ghz = {simulated / 1e9:.4f}")
    print(f"lo_ghz = {phase_noise.trapezoid_frequency(simulated, step) / 1e9:.4f}")
    print(f"lo_dbm = {lo_dbm:.3f}")
    print(f"power_mw = {mean_over(time, supply, stop - FINAL_SPAN, stop) * 1e3:.3f}")
    print(f"iref_ua = {mean_over(time, record['i(viref)'], stop - FINAL_SPAN, stop) * 1e6:.2f}")
    print(f"replica_ua = {mean_over(time, record[REPLICA], stop - FINAL_SPAN, stop) * 1e6:.2f}")
    print(f"vce_peak_v = {vce:.4f}")
    print(f"worst npn13G2: {hbt}")
    print(f"vox_peak_v = {vox:.4f}")
    print(f"worst thin-oxide pair: {mos}")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
