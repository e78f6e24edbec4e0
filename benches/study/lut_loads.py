import argparse
import os
import shutil
import time
from pathlib import Path

import numpy as np

from dogmid import lut, spice


def run(folder, text):
    folder.mkdir(parents=True)
    (folder / "lut.sp").write_text(text)
    start = time.perf_counter()
    code = spice.run(folder / "lut.sp", folder)
    elapsed = time.perf_counter() - start
    if code != 0:
        raise SystemExit(f"ngspice failed in {folder} with exit code {code}")
    return elapsed


def currents(folder, device, count):
    """The drain current of each length in a run, stacked over body biases."""
    blocks = []
    for step in range(len(lut.VSB)):
        vectors = lut.read_step(folder / f"vsb{step}.raw")
        blocks.append([vectors[lut.saved_vector(device, index, "id")] for index in range(count)])
    return np.array(blocks)


def main():
    parser = argparse.ArgumentParser(description="one model load per corner against one load per length")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-o", "--output", default="build/bench/lut_loads")
    arguments = parser.parse_args()

    lib, sections = lut.library("sky130A")
    corner = lut.corners([arguments.corner], sections, lut.locked_corners("signoff/ddcc.limits.toml"))[0]
    devices = [lut.DEVICES["nfet_01v8"], lut.DEVICES["pfet_01v8"]]
    output = Path(arguments.output)
    shutil.rmtree(output, ignore_errors=True)

    # ONE LOAD FOR EVERY LENGTH
    together = run(output / "together", lut.deck(devices, corner, lib))

    # ONE LOAD A LENGTH
    apart = 0.0
    worst = 0.0
    largest = 0.0
    for device in devices:
        shared = currents(output / "together", device, len(lut.LENGTHS))
        for index, length in enumerate(lut.LENGTHS):
            folder = output / "apart" / f"{device.name}_{index}"
            apart += run(folder, lut.deck([device], corner, lib, lengths=(length,)))
            alone = currents(folder, device, 1)[:, 0]
            worst = max(worst, float(np.max(np.abs(alone - shared[:, index]))))
            largest = max(largest, float(np.max(np.abs(shared[:, index]))))

    runs = 2 * len(lut.LENGTHS)
    print(f"corner {corner.name} at {corner.temp:g} C, {len(lut.LENGTHS)} lengths of 2 devices, "
          f"{len(lut.VSB)} body biases, one ngspice thread, runs one after another")
    print(f"cores on this machine: {os.cpu_count()}, usable by this process: {len(os.sched_getaffinity(0))}")
    print(f"one process, one model load: {together:.1f} s")
    print(f"{runs} processes, one model load each: {apart:.1f} s")
    print(f"ratio: {apart / together:.2f}")
    print(f"largest drain current difference between the two: {worst:.3g} A, "
          f"against a largest current of {largest:.3g} A")


if __name__ == "__main__":
    main()
