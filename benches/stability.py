import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from dogmid.predict import NUMBER, PredictionError, cut, operating_point, transconductor_width

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
FILES = ("stability.sp", "operating_point.ctl", "ddcc_state.inc", "ddcc_nodes.ctl")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)
SCALE_LINE = ".param ibias_scale=1\n"
MARGIN = re.compile(rf"(?m)^phase_margin_deg = ({NUMBER})\s*$")
POINTS = 3


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a command bench")
    return Path(value)


def main():
    folder, header, netlist = (environment(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    for path in (header, netlist, *(BENCHES / name for name in FILES)):
        if not path.is_file():
            raise BenchError(f"no file at {path}")
    # The loop is cut at the gates on X that belong to the transconductor, found through the gm cell's instance on
    # the schematic and among the flat devices of an extracted netlist alike.
    width = transconductor_width(ROOT / "specs" / "ddcc_gm.toml")
    (folder / "ddcc_cut.spice").write_text(cut(netlist.read_text(), netlist, width))
    if header.resolve() != (folder / "header.spice").resolve():
        shutil.copy(header, folder / "header.spice")
    for name in FILES:
        shutil.copy(BENCHES / name, folder / name)
    # signoff writes the project's path for $ROOT in a deck, but not in the files of a command.
    (folder / "operating_point.ctl").write_text(operating_point(ROOT))
    # signoff gives a command its parameters in the environment, not in the header, so the crossings of IBIAS
    # reach the deck only through this line.
    scale = os.environ.get("SIGNOFF_IBIAS_SCALE")
    if scale is not None:
        deck = (folder / "stability.sp").read_text()
        if not re.fullmatch(NUMBER, scale.strip()) or deck.count(SCALE_LINE) != 1:
            raise BenchError(f"cannot set ibias_scale to {scale!r} in {folder / 'stability.sp'}")
        (folder / "stability.sp").write_text(deck.replace(SCALE_LINE, f".param ibias_scale={scale.strip()}\n"))
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=folder, capture_output=True, text=True)
    print(done.stdout, end="")
    print(done.stderr, end="", file=sys.stderr)
    if done.returncode != 0 or ERROR.search(done.stdout + done.stderr):
        raise BenchError(f"ngspice failed on {folder / 'stability.sp'} (exit {done.returncode})")
    margins(done.stdout)


def margins(output):
    """The phase margins that a run printed, one at each forced current, or a stop."""
    found = [float(value) for value in MARGIN.findall(output)]
    if len(found) != POINTS:
        raise BenchError(f"the run printed {len(found)} phase margins, not one at each of the {POINTS} points")
    return found


if __name__ == "__main__":
    try:
        main()
    except (BenchError, PredictionError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(2)
