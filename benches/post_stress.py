# ----------------------------------------------------------------------------
# post_stress.py   peak HBT and thin-oxide voltages of a run
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from vco24meas import stress, waves

HERE = pathlib.Path(__file__).resolve().parent


def main(folder):
    raws = sorted(folder.glob("*.raw"))
    if not raws:
        raise ValueError(f"no raw file in {folder}")
    table = stress.read_probe_table(HERE / "probes.tsv")
    worst = {}
    for path in raws:
        record = waves.read_raw(path)
        for kind in stress.KINDS:
            name, value = stress.device_peaks(record, table, kind)
            if kind not in worst or value > worst[kind][1]:
                worst[kind] = (f"{name} in {path.stem}", value)
    print(f"vce_peak_v = {worst['vce'][1]:.4f}")
    print(f"worst npn13G2: {worst['vce'][0]}")
    print(f"vox_peak_v = {worst['vox'][1]:.4f}")
    print(f"worst thin-oxide pair: {worst['vox'][0]}")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
