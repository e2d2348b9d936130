import math
import os
import re
import subprocess

import numpy as np

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# ngspice keeps going after most failures inside .control, so its log is read as well as
# its exit status. A gmin or source stepping note is not a failure, and is not matched.
LOG_FAILURES = re.compile(
    r"^\s*error\b|\berror:|checkvalid|no such vector|not available|aborted|"
    r"solution failed|singular matrix|timestep too small|cannot|unknown",
    re.IGNORECASE | re.MULTILINE,
)


class ModelError(Exception):
    pass


# DATA FILES

def read_table(path, names):
    """Whitespace table whose first line names its columns; returns {name: numpy array}."""
    if not os.path.isfile(path):
        raise ModelError(f"missing data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ModelError(f"empty data file {path}")
    header, rows = lines[0], lines[1:]
    if len(set(header)) != len(header):
        raise ModelError(f"{path}: repeated column names {header}")
    missing = [name for name in names if name not in header]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)}")
    if not rows:
        raise ModelError(f"{path}: no data rows")
    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ModelError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        try:
            parsed = [float(field) for field in row]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in {row}") from None
        if not all(math.isfinite(value) for value in parsed):
            raise ModelError(f"{path}:{number}: value is not finite")
        values.append(parsed)
    table = np.array(values)
    return {name: table[:, k] for k, name in enumerate(header)}


def complex_column(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


# RUNNING NGSPICE

def check_log(path):
    if not os.path.isfile(path):
        raise ModelError(f"missing ngspice log {path}")
    with open(path, errors="replace") as handle:
        text = handle.read()
    found = LOG_FAILURES.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise ModelError(f"{os.path.basename(path)}: {line.strip()}")
    if "Circuit:" not in text:
        raise ModelError(f"{os.path.basename(path)}: ngspice read no circuit")


def run_deck(folder, name, text):
    """Write `name`.sp into folder, run ngspice in batch there and check its log."""
    init = os.path.join(folder, ".spiceinit")
    if not os.path.isfile(init):
        with open(init, "w") as handle:
            handle.write(SPICEINIT)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise ModelError(f"ngspice exited with {status} on {name}.sp (see {log})")
    check_log(log)
