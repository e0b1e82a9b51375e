# ----------------------------------------------------------------------------
# post_system.py   start-up, ready and LO figures of a system run
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from vco24meas import oscillation, power, stress, waves

FINAL_SPAN = 10e-9
FREQUENCY_TOLERANCE = 5e6
AMPLITUDE_TOLERANCE_DB = 1.0


def rising_edge(time, signal, level, name):
    edges = oscillation.crossings(time, signal - level, "rising")
    if edges.size == 0:
        raise ValueError(f"{name} never rises through {level:.3f} V")
    return float(edges[0])


def startup(time, tank, start):
    """Final frequency and amplitude, and the settle times from start."""
    centres, freqs = oscillation.frequency_windows(time, tank, start)
    frequency = oscillation.final_value(centres, freqs, last=FINAL_SPAN)
    freq_settle = oscillation.settle_time(centres, freqs, frequency, FREQUENCY_TOLERANCE, start)
    centres, amps = oscillation.amplitude_windows(time, tank, start)
    amplitude = oscillation.final_value(centres, amps, last=FINAL_SPAN)
    amp_settle = oscillation.settle_time(centres, amps, amplitude, AMPLITUDE_TOLERANCE_DB, start,
                                         relative_db=True)
    return frequency, amplitude, freq_settle, amp_settle


def main(folder):
    record = waves.read_wrdata(folder / "system")
    time = record["time"]
    logic_high = float(np.max(record["en_pin"]))

    enable = rising_edge(time, record["en_pin"], logic_high / 2, "en")
    core = rising_edge(time, record["core_en"], logic_high / 2, "core_en")
    ready = rising_edge(time, record["ready_pin"], logic_high / 2, "ready")

    frequency, amplitude, freq_settle, amp_settle = startup(time, record["tank"], core)
    start_met = core + max(freq_settle, amp_settle)
    stop = time[-1]
    lo_dbm = power.tone_dbm(time, record["lo"], frequency, stop - FINAL_SPAN, stop, load=100.0)

    final = time >= stop - FINAL_SPAN
    supply = float(np.trapezoid(record["supply_w"][final], time[final]) / (time[final][-1] - time[final][0]))

    probes = waves.measure_names(pathlib.Path(__file__).with_name("probes_hbt.inc"))
    device, vce = stress.peak_voltage({name: [value] for name, value in
                                       waves.read_measures(folder / "run.log", "vce_", probes).items()})

    print(f"core_enable_ns = {(core - enable) * 1e9:.3f}")
    print(f"tank_amplitude_v = {amplitude:.4f}")
    print(f"amp_settle_ns = {amp_settle * 1e9:.3f}")
    print(f"freq_settle_ns = {freq_settle * 1e9:.3f}")
    print(f"ready_ns = {(ready - enable) * 1e9:.3f}")
    print(f"ready_margin_ns = {(ready - start_met) * 1e9:.3f}")
    print(f"lo_ghz = {frequency / 1e9:.4f}")
    print(f"lo_dbm = {lo_dbm:.3f}")
    print(f"power_mw = {supply * 1e3:.3f}")
    print(f"vce_peak_v = {vce:.4f}")
    print(f"worst npn13G2: {device}")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
