# ----------------------------------------------------------------------------
# wiring.py   wiring inductance and resistance of the drawn blocks
# ----------------------------------------------------------------------------
# Usage: wiring.py wiring.tsv OUT.inc [core|tune]
# The table comes from the block's layout script (layout/vco24_core.tcl by
# default). Metal data are the kit's typical values
# (libs.tech/parasitics/itf/sg13g2_typ.itf).

import csv
import math
import pathlib
import sys

MU0_PH_PER_UM = 4e-7 * math.pi * 1e6

# ---------------------------------------------------------------- metals
# name: (thickness um, sheet resistance ohm/sq)
METALS = {
    "metal1": (0.42, 0.110),
    "metal2": (0.49, 0.088),
    "metal3": (0.49, 0.088),
    "metal4": (0.49, 0.088),
    "metal5": (0.49, 0.088),
    "metal6": (2.00, 0.018),
}

# TopMetal1 over the Metal5 plate, centre to centre
PLATE_HEIGHT_UM = 1.34 + (2.00 + 0.49) / 2.0

SUBCIRCUITS = [
    ("tank",   "tank", "both", "tank pin to the C1 top plates"),
    ("link",   "link", "both", "tank pin to the tuning network's tank pin"),
    ("emit_p", "emit", "p",    "C1 bottom plates to C2, p side"),
    ("emit_n", "emit", "n",    "C1 bottom plates to C2, n side"),
    ("tail",   "tail", "both", "tail pin through RE to the vss pin"),
]

TUNE_SUBCIRCUITS = [
    ("tank",  "tank",  "both", "tank pin to the coupling capacitor's top plate"),
    ("band",  "band",  "both", "tank pin through the band capacitor to the switch"),
    ("gate",  "gate",  "both", "coupling capacitor's bottom plate to the varactor gate"),
    ("vtune", "vtune", "both", "varactor sources and drains to the axis"),
]

# ---------------------------------------------------------------- blocks
# name: (subcircuit prefix, layout script, file title, notes, subcircuits)
BLOCKS = {
    "core": ("vco24_core_wire", "layout/vco24_core.tcl",
             "vco24_core_wiring.inc   wiring L and R of the drawn core", [
                 "Each subcircuit is one side's series L and R of a drawn connection. A line",
                 "is one half of a pair with its return in the mirrored half; a plate is",
                 "TopMetal1 over its own Metal5 return, and a plate loaded evenly counts a",
                 "third of its length. A rail is RE's return to the vss pin, which adds its",
                 "resistance to RE and leaves its inductance to the supply network.",
             ], SUBCIRCUITS),
    "tune": ("vco24_tune_wire", "layout/vco24_tune.tcl",
             "vco24_tune_wiring.inc   wiring L and R of the drawn tuning network", [
                 "Each subcircuit is one side's series L and R of a drawn connection. A line",
                 "is one half of a pair with its return in the mirrored half, and a plate is",
                 "TopMetal1 over the Metal5 plate beneath it. A plate loaded evenly counts a",
                 "third of its length, and so does a switch bus, which feeds fingers along",
                 "its length; the switch's rows share its current evenly.",
             ], TUNE_SUBCIRCUITS),
}

COLUMNS = ["connection", "side", "segment", "layer", "kind",
           "length_um", "width_um", "spacing_um", "divisor"]


class WiringError(ValueError):
    pass


def metal(layer):
    """Thickness of the thickest metal and the parallel sheet resistance."""
    parts = layer.split("+")
    if not all(part in METALS for part in parts):
        raise WiringError(f"unknown metal {layer}")
    thickness = max(METALS[part][0] for part in parts)
    sheet = 1.0 / sum(1.0 / METALS[part][1] for part in parts)
    return thickness, sheet


def inductance_per_um(kind, width, thickness, spacing):
    """pH/um of one side.

    line: one half of a pair whose return is the mirrored segment at the
    given spacing, (mu0 / 2 pi) ln(spacing / GMR) with GMR = 0.2235 (w + t).
    plate: TopMetal1 over its own Metal5 return, mu0 h / w.
    rail: a supply return, whose inductance belongs to the supply network."""
    if kind == "line":
        gmr = 0.2235 * (width + thickness)
        if spacing <= gmr:
            raise WiringError(f"spacing {spacing} um under the line's GMR {gmr:.2f} um")
        return MU0_PH_PER_UM / (2.0 * math.pi) * math.log(spacing / gmr)
    if kind == "plate":
        return MU0_PH_PER_UM * PLATE_HEIGHT_UM / width
    if kind == "rail":
        return 0.0
    raise WiringError(f"unknown kind {kind}")


def read_table(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle, delimiter="\t")
        if reader.fieldnames != COLUMNS:
            raise WiringError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        rows = []
        for row in reader:
            try:
                for key in ("length_um", "width_um", "spacing_um", "divisor"):
                    row[key] = float(row[key])
            except (TypeError, ValueError) as error:
                raise WiringError(f"{path}: unreadable row {row}") from error
            if row["length_um"] < 0 or row["width_um"] <= 0 or row["divisor"] < 1:
                raise WiringError(f"{path}: impossible row {row}")
            rows.append(row)
    if not rows:
        raise WiringError(f"{path}: no segments")
    return rows


def segment_values(row):
    """Effective length, pH/um, L in pH and R in ohm of one segment."""
    thickness, sheet = metal(row["layer"])
    effective = row["length_um"] / row["divisor"]
    per_um = inductance_per_um(row["kind"], row["width_um"], thickness, row["spacing_um"])
    return effective, per_um, per_um * effective, sheet * effective / row["width_um"]


def connection(rows, name, side):
    chosen = [row for row in rows if row["connection"] == name and row["side"] in (side, "both")]
    if not chosen:
        raise WiringError(f"no segment for {name} on side {side}")
    values = [segment_values(row) for row in chosen]
    return sum(value[2] for value in values), sum(value[3] for value in values)


def block(name):
    if name not in BLOCKS:
        raise WiringError(f"unknown block {name}")
    return BLOCKS[name]


def render(rows, table_name, block_name="core"):
    prefix, script, title, notes, subcircuits = block(block_name)
    lines = [
        f"* Generated by layout/wiring.py from {table_name}, written by {script}",
        "* ----------------------------------------------------------------------------",
        f"* {title}",
        "* ----------------------------------------------------------------------------",
        *[f"* {note}" for note in notes],
        "*",
        "* connection side segment      layer                kind   length  width  spacing  L/um    L      R",
        "*                                                           um      um     um       pH/um   pH     mohm",
    ]
    for row in rows:
        effective, per_um, inductance, resistance = segment_values(row)
        lines.append(
            f"* {row['connection']:<10} {row['side']:<4} {row['segment']:<12} {row['layer']:<20} "
            f"{row['kind']:<6} {row['length_um']:6.2f}  {row['width_um']:5.2f}  {row['spacing_um']:7.2f}  "
            f"{per_um:5.3f}  {inductance:5.2f}  {1000 * resistance:6.1f}")
    for suffix, name, side, about in subcircuits:
        probe = "p" if side == "both" else side
        inductance, resistance = connection(rows, name, probe)
        lines += [
            "",
            f"* {about}",
            f".subckt {prefix}_{suffix} a b",
            f"lw a m {inductance:.4g}p",
            f"rw m b {resistance:.4g}",
            f".ends {prefix}_{suffix}",
        ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: wiring.py wiring.tsv OUT.inc [core|tune]")
    table, target = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    block_name = argv[3] if len(argv) == 4 else "core"
    subcircuits = block(block_name)[4]
    rows = read_table(table)
    text = render(rows, table.name, block_name)
    target.write_text(text)
    for suffix, name, side, _ in subcircuits:
        inductance, resistance = connection(rows, name, "p" if side == "both" else side)
        print(f"wiring.py: {suffix:<7} {inductance:6.2f} pH  {1000 * resistance:7.1f} mohm")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (WiringError, OSError) as error:
        raise SystemExit(f"wiring.py: {error}")
