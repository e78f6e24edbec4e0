import argparse
import pathlib

SAMPLES = 30


def deck():
    lines = ["* offset of the built ddcc_gm over mismatch, written by benches/study/gm_cell_mc.py",
             "* Every instance draws its own mismatch, so one run holds all samples.",
             ".option seed=1",
             ".include ../../cells/ddcc_gm.spice", "",
             "vy y 0 1.1", "vdd vdd 0 {supply}", "vctl ctl 0 5u", "gbias 0 vbn ctl 0 1"]
    # One shared bias diode of the sink's own size, so its mismatch is common to all four sinks.
    lines += [f"xdiode{index} vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20" for index in range(1, 9)]
    lines += [""]
    for index in range(1, SAMPLES + 1):
        # A gain of 1e9 ohm on I(P) - I(N), currents into the cell, stands in for the fold and the X follower.
        lines += [f"vp{index} p{index} 0 1.5", f"vn{index} n{index} 0 1.5",
                  f"bx{index} x{index} 0 v = 1.1+1e9*(i(vn{index})-i(vp{index}))",
                  f"xgm{index} y y y x{index} p{index} n{index} vbn vdd 0 ddcc_gm"]
    lines += ["", ".control", "set num_threads=1", "op", f"let offset = vector({SAMPLES})"]
    for index in range(1, SAMPLES + 1):
        lines += [f"let offset[{index - 1}] = (v(x{index})-1.1)*1000"]
    lines += ["let average = mean(offset)",
              f"let sigma = sqrt(mean((offset-average)^2)*{SAMPLES}/{SAMPLES - 1})",
              f'echo "ddcc_gm over {SAMPLES} samples: offset at X mean = $&average mV, sigma = $&sigma mV"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(deck())


if __name__ == "__main__":
    main()
