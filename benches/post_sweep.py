# ----------------------------------------------------------------------------
# post_sweep.py   tuning curves of both bands, seven points each
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from vco24meas import tuning, waves

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from post_tuning import final_frequency  # noqa: E402

VTUNE = ["0", "0.2", "0.4", "0.6", "0.8", "1.0", "1.2"]


def main(folder):
    step = waves.pinned_step(folder / "run.sp")
    bands = {0: [], 1: []}
    for band in (0, 1):
        for vtune in VTUNE:
            record = waves.read_raw(folder / f"tuning_b{band}_v{vtune}.raw")
            frequency, _ = final_frequency(record, step)
            bands[band].append(frequency)
            print(f"f_b{band}_v{vtune.replace('.', 'p')}_ghz = {frequency / 1e9:.4f}")
        slopes = np.diff(bands[band]) / 0.2
        print(f"kvco_b{band}_min_mhz_per_v = {slopes.min() / 1e6:.1f}")
        print(f"kvco_b{band}_max_mhz_per_v = {slopes.max() / 1e6:.1f}")
    edges = tuning.band_edges([min(bands[0]), max(bands[0])], [min(bands[1]), max(bands[1])])
    print(f"f_low_ghz = {edges['f_low'] / 1e9:.4f}")
    print(f"f_high_ghz = {edges['f_high'] / 1e9:.4f}")
    print(f"overlap_mhz = {edges['overlap'] / 1e6:.1f}")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
