# ----------------------------------------------------------------------------
# post_stress.py   peak HBT and thin-oxide voltages of a run
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from vco24meas import stress, waves

HERE = pathlib.Path(__file__).resolve().parent


def peaks(log):
    """Largest npn13G2 Vce, and largest voltage across any thin-oxide MOS pair."""
    hbt = waves.read_measures(log, "vce_", waves.measure_names(HERE / "probes_hbt.inc"))
    mos = waves.read_measures(log, "vox_", waves.measure_names(HERE / "probes_mos.inc"))
    # A pair's low measure is its most negative voltage, so its size is -lo.
    oxide = {name: [-value if name.endswith("_lo") else value] for name, value in mos.items()}
    return (stress.peak_voltage({name: [value] for name, value in hbt.items()}),
            stress.peak_voltage(oxide))


def main(folder):
    (hbt_device, vce), (mos_pair, vox) = peaks(folder / "run.log")
    print(f"vce_peak_v = {vce:.4f}")
    print(f"worst npn13G2: {hbt_device}")
    print(f"vox_peak_v = {vox:.4f}")
    print(f"worst thin-oxide pair: {mos_pair}")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
