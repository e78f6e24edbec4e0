import argparse
import math
import os
import pathlib
import re
import subprocess

from dogmid.size import PELGROM

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
SHIFT = 1e-3
# Device, the subcircuit that holds it, and how many like it reach X with the same weight.
DEVICES = [("MB1", "ddcc_gm", 4), ("M1", "ddcc_gm", 4), ("MF1", "ddcc", 2), ("MN1", "ddcc", 2)]


def fingers(text, device):
    return [line for line in text.splitlines() if re.match(rf"X{device}(_\d+)+ ", line)]


def shifted(text, device):
    """text with a source of SHIFT volts between the gate net and the gate of every finger of device."""
    lines, gate = [], None
    for line in text.splitlines():
        if re.match(rf"X{device}(_\d+)+ ", line):
            parts = line.split()
            gate = parts[2]
            parts[2] = f"{gate}_shifted"
            line = " ".join(parts)
        lines.append(line)
    if gate is None:
        raise SystemExit(f"no finger of {device} in the netlist")
    end = next(index for index, line in enumerate(lines) if line.split()[:1] == [".ends"])
    lines.insert(end, f"Vshift_{device} {gate}_shifted {gate} {SHIFT}")
    return "\n".join(lines) + "\n"


def area(text, device):
    total, model = 0.0, None
    for line in fingers(text, device):
        model = line.split()[5].removeprefix("sky130_fd_pr__")
        w = float(re.search(r" w=(\S+)", line).group(1))
        l = float(re.search(r" l=(\S+)", line).group(1))
        total += w * l
    return total, model


def offset(folder, corner, cells):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in cells.items():
        (folder / f"{name}.spice").write_text(text)
    setup = (HERE / f"corner_{corner}.sp").read_text().splitlines()[1:]
    state = (ROOT / "benches" / "ddcc_state.inc").read_text()
    deck = ["offset sensitivity, written by benches/study/offset_sensitivity.py", *setup,
            ".include ddcc_gm.spice", ".include ddcc.spice", ".param vref=1.1 ibias_scale=1", state,
            ".option reltol=1e-7", "vsupply vdd 0 {supply}", "ibias vdd ibias 5u", "vy y 0 1.1", "vz z 0 1.1",
            "xdut y y y x z ibias vdd 0 ddcc", ".control", "set num_threads=1", "op",
            "let offset = v(x) - v(y)", 'echo "offset_v = $&offset"', ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    found = re.search(r"offset_v = (\S+)", done.stdout)
    if done.returncode or not found:
        raise SystemExit(f"ngspice failed in {folder}")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser(description="change of V(X) for a 1 mV threshold shift of one device")
    parser.add_argument("corners", nargs="+", help="corner files corner_NAME.sp of this folder")
    args = parser.parse_args()
    cells = {name: (ROOT / "cells" / f"{name}.spice").read_text() for name in ("ddcc_gm", "ddcc")}
    output = ROOT / "build" / "study" / "offset_sensitivity"
    print("| corner | " + " | ".join(f"{device} (mV/mV)" for device, _, _ in DEVICES) + " | sigma at X (mV) |")
    print("|---|" + "---|" * (len(DEVICES) + 1))
    for corner in args.corners:
        base = offset(output / corner / "none", corner, cells)
        row, variance = [], 0.0
        for device, cell, count in DEVICES:
            moved = dict(cells, **{cell: shifted(cells[cell], device)})
            slope = (offset(output / corner / device, corner, moved) - base) / SHIFT
            gate_area, model = area(cells[cell], device)
            # Threshold mismatch without the nfet card's size factor.
            variance += count * (slope * PELGROM[model] / math.sqrt(gate_area)) ** 2
            row.append(f"{slope:.2f}")
        print(f"| {corner} | " + " | ".join(row) + f" | {math.sqrt(variance) * 1e3:.2f} |")


if __name__ == "__main__":
    main()
