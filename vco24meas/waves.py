# ----------------------------------------------------------------------------
# waves.py   readers for ngspice wrdata and printed values
# ----------------------------------------------------------------------------

import io
import re
import warnings

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")


def _text(path):
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path} is not plain text") from None


# ---------------------------------------------------------------- wrdata

def read_wrdata(path):
    """Read a wr_singlescale, wr_vecnames wrdata file into named arrays."""
    header, _, body = _text(path).partition("\n")
    names = header.split()
    if not names:
        raise ValueError(f"{path} has no header line")
    if re.fullmatch(NUMBER, names[0]):
        raise ValueError(f"{path} starts with numbers, not a header (set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        # ngspice repeats a name for the real and imaginary columns of a
        # complex vector, and repeats the scale without wr_singlescale.
        raise ValueError(f"{path} repeats column names {repeated}: write real "
                         "vectors after set wr_singlescale")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(io.StringIO(body), comments=None, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} has a garbled data row: {error}") from None
    if data.shape[0] < 2:
        raise ValueError(f"{path} has {data.shape[0]} data rows, needs at least 2")
    if data.shape[1] != len(names):
        raise ValueError(f"{path} rows have {data.shape[1]} fields, header has {len(names)}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a NaN or infinite value")

    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0.0):
        step = int(np.argmax(np.diff(scale) <= 0.0))
        raise ValueError(f"{path} scale '{names[0]}' does not increase after "
                         f"{scale[step]:g} (data row {step + 1})")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


# ---------------------------------------------------------------- values

def read_values(path):
    """Read 'name = number' lines, as print and echo write them."""
    values = {}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = VALUE_LINE.match(line)
        if match is None:
            raise ValueError(f"{path} line {number} is not 'name = number': {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name in values:
            raise ValueError(f"{path} line {number} repeats '{name}'")
        if not np.isfinite(value):
            raise ValueError(f"{path} line {number} gives '{name}' out of range")
        values[name] = value
    if not values:
        raise ValueError(f"{path} holds no values")
    return values


# ---------------------------------------------------------------- measures

MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(?:\s+(?:at|from|with)\s*=.*)?\s*$")


def read_measures(path, prefix, expected=()):
    """Results of the .meas lines whose names start with prefix, from an ngspice log."""
    found = {}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        match = MEASURE_LINE.match(line)
        if match is None or not match.group(1).lower().startswith(prefix.lower()):
            continue
        name, text = match.group(1).lower(), match.group(2)
        if not re.fullmatch(NUMBER, text):
            raise ValueError(f"{path} line {number}: measure '{name}' gave {text!r}")
        found[name] = float(text)
    missing = sorted({name.lower() for name in expected} - set(found))
    if missing:
        raise ValueError(f"{path} lacks the measures {', '.join(missing[:5])}"
                         + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    if not found:
        raise ValueError(f"{path} holds no measure named {prefix}*")
    return found


def measure_names(path):
    """Names of the .meas lines of a SPICE include file."""
    names = re.findall(r"(?im)^\.meas\w*\s+\w+\s+(\w+)", _text(path))
    if not names:
        raise ValueError(f"{path} holds no .meas line")
    return names


# ---------------------------------------------------------------- decks

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def pinned_step(path):
    """The maximum step that every tran line of a deck pins, in seconds."""
    steps = set()
    for line in _text(path).splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].lower() not in ("tran", ".tran"):
            continue
        if len(words) != 5:
            raise ValueError(f"{path}: tran line without a pinned maximum step: {line.strip()!r}")
        match = re.fullmatch(rf"({NUMBER})([fpnum]?)s?", words[4].lower())
        if match is None:
            raise ValueError(f"{path}: cannot read the maximum step {words[4]!r}")
        steps.add(float(match.group(1)) * SUFFIX[match.group(2)])
    if len(steps) != 1:
        raise ValueError(f"{path}: {len(steps)} distinct pinned steps {sorted(steps)}")
    return steps.pop()


# ---------------------------------------------------------------- raw files

def read_raw(path):
    """Read a binary ngspice raw file (write after an analysis) into named arrays.

    A real plot gives float arrays. A complex plot (.ac, .noise) gives
    complex arrays, with its scale taken as the real frequency."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary raw file")
    try:
        header = blob[:marker].decode("ascii")
    except UnicodeDecodeError:
        raise ValueError(f"{path} has a garbled header") from None

    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    flags = fields.get("Flags", "").split()
    if "complex" in flags:
        width = 2
    elif "real" in flags:
        width = 1
    else:
        raise ValueError(f"{path} has unknown flags {fields.get('Flags')!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path} lacks its variable or point count") from None
    listing = header.split("Variables:", 2)[-1]
    names = [line.split()[1] for line in listing.strip().splitlines() if len(line.split()) >= 3]
    if len(names) != count:
        raise ValueError(f"{path} lists {len(names)} variables, header says {count}")
    if len(set(names)) != count:
        raise ValueError(f"{path} repeats a variable name")

    body = blob[marker + len(b"Binary:\n"):]
    size = 8 * width * count * points
    if len(body) != size or points < (2 if width == 1 else 1):
        raise ValueError(f"{path} holds {len(body)} bytes, {size} expected "
                         f"for {points} points of {count} variables")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count, width)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a NaN or infinite value")
    values = data[..., 0] if width == 1 else data[..., 0] + 1j * data[..., 1]
    scale = data[:, 0, 0]
    if np.any(np.diff(scale) <= 0.0):
        raise ValueError(f"{path} scale '{names[0]}' does not increase")
    arrays = {name.lower(): values[:, column].copy() for column, name in enumerate(names)}
    arrays[names[0].lower()] = scale.copy()
    return arrays
