# ----------------------------------------------------------------------------
# post_tuning.py   band edges and tank phase from the tuning runs
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from vco24meas import oscillation, phase_noise, tuning, waves

FINAL_SPAN = 2e-9
POINTS = [(0, "0"), (0, "1.2"), (1, "0"), (1, "1.2")]


def final_frequency(record, step):
    """Frequency over the last 2 ns, corrected for the pinned trapezoidal step."""
    time = record["time"]
    tank = record["v(tank_p)"] - record["v(tank_n)"]
    centres, freqs = oscillation.frequency_windows(time, tank, time[0])
    simulated = oscillation.final_value(centres, freqs, last=FINAL_SPAN)
    return phase_noise.trapezoid_frequency(simulated, step), simulated


def main(folder):
    step = waves.pinned_step(folder / "run.sp")
    bands = {0: [], 1: []}
    phases = []
    for band, vtune in POINTS:
        record = waves.read_raw(folder / f"tuning_b{band}_v{vtune}.raw")
        frequency, simulated = final_frequency(record, step)
        bands[band].append(frequency)
        time = record["time"]
        phase = oscillation.phase_difference_deg(time, record["v(tank_p)"], record["v(tank_n)"],
                                                 simulated, time[-1] - FINAL_SPAN, time[-1])
        phases.append(abs(phase))
        tag = f"b{band}_v{vtune.replace('.', 'p')}"
        print(f"f_{tag}_ghz = {frequency / 1e9:.4f}")
        print(f"phase_{tag}_deg = {abs(phase):.2f}")

    edges = tuning.band_edges(bands[0], bands[1])
    print(f"f_low_ghz = {edges['f_low'] / 1e9:.4f}")
    print(f"f_high_ghz = {edges['f_high'] / 1e9:.4f}")
    print(f"overlap_mhz = {edges['overlap'] / 1e6:.1f}")
    print(f"tank_phase_deg = {min(phases):.2f}")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
