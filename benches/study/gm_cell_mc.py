import argparse
import math
import os
import pathlib
import re

HERE = pathlib.Path(__file__).resolve().parent
# The kit's mismatch coefficients of each resistor body and of the poly heads, which --no-resistor-mismatch zeroes.
RESISTOR_MISMATCH = ["sw_mm_sky130_fd_pr__res_high_po", "sw_mm_sky130_fd_pr__res_xhigh_po",
                     "sw_mm_sky130_fd_pr__res_generic_po_head"]
STEP = 0.1  # each input moves this far either side of VREF in the gain run


def copies(samples, inputs):
    """samples copies of the cell on shared inputs, each held at balance by a behavioural gain."""
    lines = []
    for index in range(1, samples + 1):
        # A gain of 1e9 ohm on I(P) - I(N), currents into the cell, stands in for the fold and the X follower.
        lines += [f"vp{index} p{index} 0 1.5", f"vn{index} n{index} 0 1.5",
                  f"bx{index} x{index} 0 v = 1.1+1e9*(i(vn{index})-i(vp{index}))",
                  f"xgm{index} {inputs} x{index} p{index} n{index} vbn vdd 0 ddcc_gm"]
    return lines


def statistics(name, samples, label, unit):
    lines = [f"let average = mean({name})",
             f"let sigma = sqrt(mean(({name}-average)^2)*{samples}/{samples - 1})",
             f'echo "ddcc_gm over {samples} samples: {label} mean = $&average {unit}, sigma = $&sigma {unit}"']
    # One line a sample, so that the runs of several seeds can be pooled by --summary.
    for index in range(samples):
        lines += [f"let value = {name}[{index}]", f'echo "sample {index + 1}: {label} = $&value {unit}"']
    return lines


SAMPLE = re.compile(r"^sample \d+: (.+) = (\S+) (\S+)$")


def summary(logs):
    """Mean and sigma of each figure over every sample line of the logs."""
    found = {}
    for log in logs:
        try:
            text = log.read_text()
        except OSError as error:
            raise SystemExit(f"gm_cell_mc: cannot read {log}: {error.strerror}") from None
        lines = [SAMPLE.match(line) for line in text.splitlines() if line.startswith("sample ")]
        if not lines or not all(lines):
            raise SystemExit(f"gm_cell_mc: {log} has no sample lines or a garbled one")
        for match in lines:
            found.setdefault((match[1], match[3]), []).append(float(match[2]))
    for (label, unit), values in found.items():
        count = len(values)
        if count < 2 or not all(math.isfinite(value) for value in values):
            raise SystemExit(f"gm_cell_mc: {label} has {count} samples or one that is not a number")
        average = sum(values) / count
        sigma = math.sqrt(sum((value - average) ** 2 for value in values) / (count - 1))
        print(f"ddcc_gm over {count} samples: {label} mean = {average:.4g} {unit}, sigma = {sigma:.4g} {unit}")


def deck(samples, figure, cell, resistor_mismatch, seed):
    lines = [f"* {figure} of the built ddcc_gm over mismatch, written by benches/study/gm_cell_mc.py",
             "* Every instance draws its own mismatch, so one run holds all samples.",
             f".option seed={seed}",
             f".include {os.path.relpath(cell, HERE)}", ""]
    if not resistor_mismatch:
        lines += [f".param {name}=0" for name in RESISTOR_MISMATCH] + [""]
    lines += ["vdd vdd 0 {supply}", "vctl ctl 0 5u", "gbias 0 vbn ctl 0 1"]
    # One shared bias diode of the sink's own size, so its mismatch is common to all four sinks.
    lines += [f"xdiode{index} vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20" for index in range(1, 9)]
    lines += [""]
    if figure == "offset":
        lines += ["vy y 0 1.1", *copies(samples, "y y y")]
        lines += ["", ".control", "set num_threads=1", "op", f"let offset = vector({samples})"]
        lines += [f"let offset[{index - 1}] = (v(x{index})-1.1)*1000" for index in range(1, samples + 1)]
        lines += statistics("offset", samples, "offset at X", "mV")
    else:
        lines += ["vy1 y1 0 1.1", "vy2 y2 0 1.1", "vy3 y3 0 1.1", *copies(samples, "y1 y2 y3")]
        lines += ["", ".control", "set num_threads=1"]
        # The gain from Y1 is +1 and from Y2 is -1, so each error is the gain's distance from its ideal.
        for source, sign in (("vy1", 1), ("vy2", -1)):
            name = f"error_{source[1:]}"
            lines += [f"dc {source} {1.1 - STEP:.2f} {1.1 + STEP:.2f} {STEP:.2f}", f"let {name} = vector({samples})"]
            lines += [f"let {name}[{index - 1}] = ({sign}*(v(x{index})[2]-v(x{index})[0])/{2 * STEP:g}-1)*100"
                      for index in range(1, samples + 1)]
            lines += statistics(name, samples, f"gain error from {source[1:].upper()}", "%")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=pathlib.Path, nargs="?")
    parser.add_argument("--summary", type=pathlib.Path, nargs="+", help="pool the sample lines of these logs")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--figure", choices=("offset", "gain"), default="offset")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--cell", type=pathlib.Path, default=HERE.parents[1] / "cells" / "ddcc_gm.spice")
    parser.add_argument("--no-resistor-mismatch", dest="resistor_mismatch", action="store_false")
    args = parser.parse_args()
    if args.summary:
        summary(args.summary)
        return
    if args.output is None:
        parser.error("give the deck's output path, or --summary with logs")
    if args.samples < 2:
        parser.error("--samples must be 2 or more")
    if not args.cell.is_file():
        parser.error(f"no cell netlist at {args.cell}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(deck(args.samples, args.figure, args.cell.resolve(), args.resistor_mismatch,
                                args.seed))


if __name__ == "__main__":
    main()
