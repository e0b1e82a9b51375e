# ----------------------------------------------------------------------------
# post_cmstart.py   common- and differential-mode amplitude after CM noise
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from vco24meas import oscillation, waves

NOISE_END = 8e-9
FINAL_SPAN = 4e-9


def main(folder):
    record = waves.read_wrdata(folder / "cmstart")
    time = record["time"]
    common = (record["v(tank_p)"] + record["v(tank_n)"]) / 2
    differential = record["v(tank_p)"] - record["v(tank_n)"]
    stop = time[-1]
    print(f"cm_drive_mv = {oscillation.half_swing(time, common, 0.0, NOISE_END) * 1e3:.3f}")
    print(f"cm_final_mv = {oscillation.half_swing(time, common, stop - FINAL_SPAN, stop) * 1e3:.4f}")
    print(f"dm_final_mv = {oscillation.half_swing(time, differential, stop - FINAL_SPAN, stop) * 1e3:.4f}")

    # The differential mode grows from rounding alone, so what tells the two
    # modes apart is the phase between the tank nodes: 180 degrees for the
    # differential mode, near 0 if each half ran as a Colpitts of its own.
    centres, freqs = oscillation.frequency_windows(time, differential, NOISE_END)
    frequency = oscillation.final_value(centres, freqs, last=FINAL_SPAN)
    phase = oscillation.phase_difference_deg(time, record["v(tank_p)"], record["v(tank_n)"],
                                             frequency, stop - FINAL_SPAN, stop)
    print(f"f_ghz = {frequency / 1e9:.4f}")
    print(f"tank_phase_deg = {abs(phase):.2f}")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
