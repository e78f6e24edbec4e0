import json
import os
import shutil
import threading
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import inputs, spice
from .layout import tech

FORMAT = "dogmid-lut 1"


class LutError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: int

    @property
    def kit_name(self):
        return f"sky130_fd_pr__{self.model}"


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float
    suffix: str = ""

    def file_name(self, device):
        return f"{device}_{self.name}{self.suffix}.npz"


DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "nfet_01v8", +1),
    "pfet_01v8": Device("pfet_01v8", "pfet_01v8", -1),
}

# SWEEP GRID
# Every table is drawn at one finger width, since the kit's models are binned by width.
WIDTH = 5.0
LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 20.0)
VGS = (0.0, 1.8, 0.01)
VDS = (0.025, 1.8, 0.025)
VSB = (0.0, 0.2, 0.4, 0.6)

# ngspice's name for each table quantity, and the sign that makes it positive in the device's own frame.
# ngspice gives cgs and cgd as derivatives of the gate charge, which are negative.
SAVED = {
    "id": ("@m.{x}.m{kit}[id]", 1),
    "gm": ("@m.{x}.m{kit}[gm]", 1),
    "gds": ("@m.{x}.m{kit}[gds]", 1),
    "gmb": ("@m.{x}.m{kit}[gmbs]", 1),
    "cgg": ("@m.{x}.m{kit}[cgg]", 1),
    "cgs": ("@m.{x}.m{kit}[cgs]", -1),
    "cgd": ("@m.{x}.m{kit}[cgd]", -1),
    "vth": ("@m.{x}.m{kit}[vth]", 1),
}
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd")
QUANTITIES = (*SAVED, "ft")
# These rise exponentially below threshold, so they are interpolated as logarithms.
LOGARITHMIC = ("id", "gm", "gds", "gmb", "cgg", "ft")


def axis(start, stop, step):
    return np.round(start + step * np.arange(round((stop - start) / step) + 1), 6)


# KIT AND CORNERS
def library(kit):
    try:
        path = tech.kit_path(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    except RuntimeError as error:
        raise LutError(str(error)) from None
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LutError(f"cannot read the kit's model library {path}: {error.strerror}") from None
    sections = {line.split()[1] for line in text.splitlines() if line.startswith(".lib ") and len(line.split()) == 2}
    if not sections:
        raise LutError(f"the kit's model library {path} has no .lib sections")
    return path, sections


def kit_version(kit):
    path = tech.kit_path(kit) / ".config" / "nodeinfo.json"
    try:
        info = json.loads(path.read_text())
        return f"open_pdks {info['build']['open_pdks']} ({info['commit']['open_pdks']}), " \
               f"sky130_fd_pr {info['reference']['sky130_fd_pr']}"
    except (OSError, ValueError, KeyError, TypeError):
        raise LutError(f"cannot read the kit version from {path}") from None


def locked_corners(limits):
    try:
        corners, _ = inputs.locked_limits(limits)
    except inputs.InputError as error:
        raise LutError(str(error)) from None
    return {name: (entry["process"], float(entry["temp"])) for name, entry in corners.items()}


def temp_suffix(temp):
    text = f"{temp:g}".replace("-", "m").replace(".", "p")
    return f"_{text}C"


def corners(names, sections, locked, temp=None):
    """A locked corner keeps its own temperature, any other section of the kit runs at 27 C; temp overrides both."""
    chosen = []
    for name in names:
        if any(entry.name == name for entry in chosen):
            raise LutError(f"corner {name} is named twice")
        section, own = locked.get(name, (name, 27.0))
        if section not in sections:
            raise LutError(f"corner {name}: the kit's model library has no section '{section}'")
        if section.endswith("_mm") or section == "mc":
            raise LutError(f"corner {name}: section '{section}' draws random mismatch, and tables need a process corner")
        suffix = "" if temp is None else temp_suffix(temp)
        chosen.append(Corner(name, section, own if temp is None else float(temp), suffix))
    if not chosen:
        raise LutError("no corner given")
    return chosen


# SWEEP DECK
def instance(device, index):
    return f"x{device.name}_{index}"


def saved_vector(device, index, quantity):
    return SAVED[quantity][0].format(x=instance(device, index), kit=device.kit_name)


def deck(devices, corner, lib, lengths=LENGTHS):
    """One deck for one corner: every device and length an instance, both polarities driven from one set of sources."""
    vgs, vds = axis(*VGS), axis(*VDS)
    lines = [f"* dogmid lut: corner {corner.name} at {corner.temp:g} C, written by dogmid lut",
             f'.lib "{lib}" {corner.section}', f".temp {corner.temp:g}", "",
             "* SOURCES", f"vgs g 0 {vgs[0]:g}", f"vds d 0 {vds[0]:g}", "vsb sb 0 0"]
    # A PMOS table is taken in its own frame: gate, drain and body move opposite to an NMOS's.
    lines += ["en_b nb 0 sb 0 -1"]
    if any(device.polarity < 0 for device in devices):
        lines += ["ep_g pg 0 g 0 -1", "ep_d pd 0 d 0 -1", "ep_b pb 0 sb 0 1"]
    lines += ["", "* DEVICES"]
    for device in devices:
        gate, drain, body = ("g", "d", "nb") if device.polarity > 0 else ("pg", "pd", "pb")
        for index, length in enumerate(lengths):
            lines.append(f"{instance(device, index)} {drain} {gate} 0 {body} {device.kit_name} "
                         f"w={WIDTH:g} l={length:g}")
    vectors = ["v(d)"] + [saved_vector(device, index, quantity)
                          for device in devices for index in range(len(lengths)) for quantity in SAVED]
    lines += ["", ".control", "set num_threads=1", "set filetype=binary"]
    lines += ["save " + " ".join(vectors[start:start + 8]) for start in range(0, len(vectors), 8)]
    for step, vsb in enumerate(VSB):
        lines += [f"alter vsb {vsb:g}",
                  f"dc vgs {VGS[0]:g} {VGS[1]:g} {VGS[2]:g} vds {VDS[0]:g} {VDS[1]:g} {VDS[2]:g}",
                  f"write vsb{step}.raw", f"echo dogmid-progress {step + 1} {len(VSB)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# TABLES FROM A RUN
def read_step(path):
    """The vectors of one body-bias step, under the names that saved_vector gives."""
    try:
        vectors = spice.read_raw(path)
    except spice.SpiceError as error:
        raise LutError(str(error)) from None
    # ngspice wraps a saved device current or voltage as i(@...) or v(@...) in the raw file.
    return {name[2:-1] if name[:3] in ("i(@", "v(@") else name: values for name, values in vectors.items()}


def close(values, expected, what, path):
    if values.shape != expected.shape or not np.allclose(values, expected, atol=1e-6, rtol=0):
        raise LutError(f"{path}: the {what} axis is not the sweep's grid")


def tables(devices, corner, folder, version):
    """Read a finished run's raw files into one table a device."""
    vgs, vds = axis(*VGS), axis(*VDS)
    shape = (len(vds), len(vgs))
    data = {device.name: {quantity: np.empty((len(LENGTHS), len(VSB), *shape)) for quantity in SAVED}
            for device in devices}
    for step in range(len(VSB)):
        path = Path(folder) / f"vsb{step}.raw"
        vectors = read_step(path)
        try:
            close(vectors["v(v-sweep)"], np.tile(vgs, len(vds)), "VGS", path)
            close(vectors["v(d)"], np.repeat(vds, len(vgs)), "VDS", path)
            for device in devices:
                for index in range(len(LENGTHS)):
                    for quantity, (_, sign) in SAVED.items():
                        values = sign * vectors[saved_vector(device, index, quantity)].reshape(shape)
                        data[device.name][quantity][index, step] = values
        except KeyError as error:
            raise LutError(f"{path} lacks the vector {error}") from None
    result = {}
    for device in devices:
        arrays = data[device.name]
        if not np.all(np.isfinite(np.stack(list(arrays.values())))):
            raise LutError(f"run {folder}: {device.name} has values that are not finite")
        # The current at full gate and drain drive must be positive, or the frame is wrong.
        if np.any(arrays["id"][:, :, -1, -1] <= 0):
            raise LutError(f"run {folder}: {device.name} gives no positive current at full drive")
        for quantity in PER_WIDTH:
            arrays[quantity] = arrays[quantity] / WIDTH
        arrays["ft"] = arrays["gm"] / (2 * np.pi * arrays["cgg"])
        result[device.name] = dict(
            {quantity: arrays[quantity].astype(np.float32) for quantity in QUANTITIES},
            format=FORMAT, device=device.name, model=device.kit_name, corner=corner.name, section=corner.section,
            temp=corner.temp, width=WIDTH, kit_version=version,
            length=np.array(LENGTHS), vsb=np.array(VSB), vds=vds, vgs=vgs)
    return result


# COMMAND
def sweep(device_names, corner_names, kit="sky130A", limits="signoff/ddcc.limits.toml", output="build/lut",
          temp=None, jobs=None, report=print):
    unknown = [name for name in device_names if name not in DEVICES]
    if unknown:
        raise LutError(f"unknown device '{unknown[0]}'; devices: {', '.join(DEVICES)}")
    if len(set(device_names)) != len(device_names):
        raise LutError("a device is named twice")
    devices = [DEVICES[name] for name in device_names]
    lib, sections = library(kit)
    version = kit_version(kit)
    chosen = corners(corner_names, sections, locked_corners(limits), temp)
    try:
        spice.ngspice()
    except spice.SpiceError as error:
        raise LutError(str(error)) from None
    if jobs is None:
        jobs = min(len(chosen), len(os.sched_getaffinity(0)))
    if jobs < 1:
        raise LutError("--jobs must be 1 or more")

    output = Path(output)
    runs = output / "run"
    lock = threading.Lock()

    def one(corner):
        folder = runs / f"{corner.name}{corner.suffix}"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "lut.sp").write_text(deck(devices, corner, lib))

        def progress(line):
            if line.startswith("dogmid-progress"):
                done, total = line.split()[1:3]
                with lock:
                    report(f"dogmid lut: {corner.name} at {corner.temp:g} C, {done} of {total} body biases swept")

        with lock:
            report(f"dogmid lut: {corner.name} started in {folder}")
        code = spice.run(folder / "lut.sp", folder, progress)
        if code != 0:
            raise LutError(f"ngspice failed on corner {corner.name} with exit code {code}: "
                           f"{first_error(folder / 'ngspice.log')}; see {folder / 'ngspice.log'}")
        made = tables(devices, corner, folder, version)
        for raw in folder.glob("*.raw"):
            raw.unlink()
        return corner, made

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, corner) for corner in chosen]
        results, failures = [], []
        for future in futures:
            try:
                results.append(future.result())
            except LutError as error:
                failures.append(error)
    if failures:
        raise failures[0]

    # Tables land only when every corner has finished, so a failed run leaves none behind.
    output.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, made in results:
        for name, arrays in made.items():
            path = output / corner.file_name(name)
            partial = path.with_name(path.name + ".part")
            with open(partial, "wb") as handle:
                np.savez(handle, **arrays)
            written.append((partial, path))
    for partial, path in written:
        partial.replace(path)
        report(f"dogmid lut: wrote {path}")
    return [path for _, path in written]


def first_error(log):
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError:
        return "no log"
    for line in lines:
        if "error" in line.lower():
            return line.strip()
    return lines[-1].strip() if lines else "empty log"


# LOOKUP
class Table:
    """One device at one corner, per um of width, answering the questions that gm/ID sizing asks."""

    AXES = ("length", "vsb", "vds", "vgs")
    SCALARS = ("format", "device", "model", "corner", "section", "temp", "width", "kit_version")

    def __init__(self, arrays, path="table"):
        self.path = str(path)
        for name in self.SCALARS:
            setattr(self, name, arrays[name].item())
        if self.format != FORMAT:
            raise LutError(f"{path} is not a {FORMAT} table (it says '{self.format}')")
        self.axes = {name: np.asarray(arrays[name], dtype=float) for name in self.AXES}
        shape = tuple(len(values) for values in self.axes.values())
        for name, values in self.axes.items():
            if values.ndim != 1 or len(values) < 2 or np.any(np.diff(values) <= 0):
                raise LutError(f"{path}: the {name} axis is not rising")
        self.data = {}
        for quantity in QUANTITIES:
            values = np.asarray(arrays[quantity], dtype=float)
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise LutError(f"{path}: {quantity} does not fill the sweep grid with finite values")
            if quantity in LOGARITHMIC:
                if np.any(values <= 0):
                    raise LutError(f"{path}: {quantity} is not positive everywhere")
                values = np.log(values)
            self.data[quantity] = values

    @classmethod
    def load(cls, path):
        try:
            with np.load(path, allow_pickle=False) as archive:
                arrays = {name: archive[name] for name in (*cls.AXES, *cls.SCALARS, *QUANTITIES)}
        except FileNotFoundError:
            raise LutError(f"no table at {path}; make it with dogmid lut") from None
        except KeyError as error:
            raise LutError(f"{path} is not a dogmid table: it lacks {error}") from None
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise LutError(f"{path} is not a readable table: {error}") from None
        return cls(arrays, path)

    @property
    def lengths(self):
        return tuple(float(length) for length in self.axes["length"])

    def _length_index(self, l):
        matches = np.flatnonzero(np.isclose(self.axes["length"], l, rtol=0, atol=1e-6))
        if len(matches) != 1:
            raise LutError(f"{self.path}: length {l:g} um is not one of the swept lengths "
                           f"{', '.join(f'{length:g}' for length in self.lengths)}")
        return int(matches[0])

    def _weights(self, name, value):
        values = self.axes[name]
        if not values[0] - 1e-9 <= value <= values[-1] + 1e-9:
            raise LutError(f"{self.path}: {name} {value:g} V is outside the swept range "
                           f"{values[0]:g} to {values[-1]:g} V")
        upper = int(np.clip(np.searchsorted(values, value), 1, len(values) - 1))
        fraction = (value - values[upper - 1]) / (values[upper] - values[upper - 1])
        return upper - 1, min(max(fraction, 0.0), 1.0)

    def curve(self, quantity, l, vds, vsb=0.0):
        """A quantity over the VGS axis at one swept length, interpolated in VDS and VSB."""
        index = self._length_index(l)
        lower_b, fraction_b = self._weights("vsb", vsb)
        lower_d, fraction_d = self._weights("vds", vds)
        values = self.data[quantity][index, lower_b:lower_b + 2, lower_d:lower_d + 2]
        weights = np.outer([1 - fraction_b, fraction_b], [1 - fraction_d, fraction_d])
        result = np.einsum("bd,bdg->g", weights, values)
        return np.exp(result) if quantity in LOGARITHMIC else result

    def at(self, quantity, l, vgs, vds, vsb=0.0):
        """A quantity at one bias, interpolated along VGS, VDS and VSB at a swept length."""
        lower, fraction = self._weights("vgs", vgs)
        values = self.curve(quantity, l, vds, vsb)[lower:lower + 2]
        if quantity in LOGARITHMIC:
            return float(values[0] * (values[1] / values[0]) ** fraction)
        return float(values[0] + fraction * (values[1] - values[0]))

    def bias(self, gm_id, l, vds, vsb=0.0):
        """VGS and every quantity where gm/ID falls through gm_id, taking the highest such VGS."""
        current = self.curve("id", l, vds, vsb)
        ratio = np.where(current > 0, self.curve("gm", l, vds, vsb) / np.where(current > 0, current, 1), -np.inf)
        # The kit's pfet_01v8 has a hump in gm/ID near threshold at some corners, so a ratio can occur twice.
        falls = np.flatnonzero((ratio[:-1] > ratio[1:]) & (ratio[:-1] >= gm_id) & (ratio[1:] <= gm_id))
        if not len(falls):
            peak = int(np.argmax(ratio))
            raise LutError(f"{self.path}: gm/ID {gm_id:g} /V is outside the range {ratio[peak:].min():.4g} to "
                           f"{ratio[peak]:.4g} /V that the table gives at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        upper = int(falls[-1]) + 1
        fraction = (ratio[upper - 1] - gm_id) / (ratio[upper - 1] - ratio[upper])
        vgs = self.axes["vgs"][upper - 1] + fraction * (self.axes["vgs"][upper] - self.axes["vgs"][upper - 1])
        point = {quantity: self.at(quantity, l, vgs, vds, vsb) for quantity in QUANTITIES}
        point["vgs"] = float(vgs)
        return point

    def current_density(self, gm_id, l, vds, vsb=0.0):
        """Drain current per um of width, in A/um."""
        return self.bias(gm_id, l, vds, vsb)["id"]

    def intrinsic_gain(self, gm_id, l, vds, vsb=0.0):
        point = self.bias(gm_id, l, vds, vsb)
        return point["gm"] / point["gds"]

    def transit_frequency(self, gm_id, l, vds, vsb=0.0):
        return self.bias(gm_id, l, vds, vsb)["ft"]

    def gate_voltage(self, gm_id, l, vds, vsb=0.0):
        return self.bias(gm_id, l, vds, vsb)["vgs"]
