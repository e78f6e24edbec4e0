import argparse
import os
import pathlib
import subprocess
from concurrent.futures import ThreadPoolExecutor

CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")
LENGTHS = (0.15, 0.25, 0.5, 1, 2, 4, 8, 20)
WIDTHS = [step / 2 for step in range(1, 11)]


def deck(corner, width):
    corner_file = pathlib.Path(__file__).parent / f"corner_{corner}.sp"
    lines = corner_file.read_text().splitlines()
    body = []
    for index, length in enumerate(LENGTHS):
        body += [f"xn{index} d{index} d{index} 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length}",
                 f"xp{index} e{index} e{index} vdd vdd sky130_fd_pr__pfet_01v8 w={width} l={length}",
                 f"in{index} vdd d{index} 1u", f"ip{index} e{index} 0 1u"]
    return "\n".join([f"finger width {width} um at {corner}", *lines[1:], "vdd vdd 0 {supply}", *body,
                      ".op", ".end", ""])


def run(folder, corner, width):
    path = folder / f"{corner}_{width}.sp"
    path.write_text(deck(corner, width))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    fatal = [line for line in (done.stdout + done.stderr).splitlines() if line.startswith("Fatal")]
    return corner, width, done.returncode, fatal


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=pathlib.Path, default=pathlib.Path("build/study/finger_widths"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(args.folder, *job),
                                [(corner, width) for corner in CORNERS for width in WIDTHS]))
    failed = [result for result in results if result[2] != 0 or result[3]]
    for corner, width, code, fatal in failed:
        print(f"{corner} w = {width} um: exit {code} {' '.join(fatal)}")
    print(f"{len(results) - len(failed)} of {len(results)} decks pass the models' checks at every length")


if __name__ == "__main__":
    main()
