import os
import shutil
import subprocess
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    pass


# RAW FILES
def read_raw(path):
    """Vectors of a real binary raw file, by name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SpiceError(f"cannot read raw file {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"raw file {path} has no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise SpiceError(f"raw file {path}: unreadable variable line '{line.strip()}'")
            names.append(parts[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"raw file {path} does not give its variable and point counts") from None
    if fields.get("Flags") != "real":
        raise SpiceError(f"raw file {path} is not real data (flags '{fields.get('Flags', '')}')")
    if len(names) != count:
        raise SpiceError(f"raw file {path} names {len(names)} variables but says {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpiceError(f"raw file {path} holds {len(body)} bytes of data, not {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


# RUNS
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on PATH")
    return path


def run(deck, folder, on_line=None, separate=False):
    """Run deck in batch mode with one thread inside folder, copying its output to ngspice.log there.

    With separate, ngspice's notes and warnings go to ngspice.err instead, since they can land in the middle of a
    printed line."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(Path(folder) / "ngspice.log", "w") as log, \
            open(Path(folder) / "ngspice.err" if separate else os.devnull, "w") as errors:
        process = subprocess.Popen([ngspice(), "-b", Path(deck).name], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=errors if separate else subprocess.STDOUT,
                                   text=True, env=environment)
        for line in process.stdout:
            log.write(line)
            if on_line:
                on_line(line.rstrip("\n"))
        return process.wait()
