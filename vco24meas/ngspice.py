# ----------------------------------------------------------------------------
# ngspice.py   batch runs for the command benches
# ----------------------------------------------------------------------------

import re
import subprocess

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                     r"no such vector|Can't evaluate", re.M)


class SimulationError(RuntimeError):
    pass


def run(folder, name, text, timeout=1800):
    """Run one deck in folder and return its log; any ngspice error raises."""
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    except OSError as error:
        raise SimulationError(f"{name}: cannot start ngspice: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [match.group(0).strip() for match in FAILURE.finditer(log)]
    if done.returncode or bad:
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}): {bad[:2]}")
    return log


def printed(log, name):
    """The one value printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise SimulationError(f"'{name}' printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"'{name}' printed as {found[0]!r}") from None
