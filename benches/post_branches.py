# ----------------------------------------------------------------------------
# post_branches.py   worst branch Q of the tuning block
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from vco24meas import waves

STATES = ["b0_v0", "b0_v12", "b1_v0", "b1_v12"]


def main(folder):
    log = folder / "run.log"
    varactor = waves.read_measures(log, "q_var_", [f"q_var_{state}" for state in STATES])
    band = waves.read_measures(log, "q_band_", [f"q_band_{state}" for state in STATES])
    print(f"q_varactor = {min(varactor.values()):.2f}")
    print(f"q_band_on = {min(band['q_band_b0_v0'], band['q_band_b0_v12']):.2f}")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
