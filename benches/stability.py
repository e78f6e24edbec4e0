import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
SUBCKT_LINE = ".subckt ddcc Y1 Y2 Y3 X Z IBIAS VDD VSS"
GM_CELL_LINE = "Xgm Y1 Y2 Y3 X P N IBIAS VDD VSS ddcc_gm"
FILES = ("stability.sp", "operating_point.ctl", "ddcc_state.inc", "ddcc_nodes.ctl")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def cut(text):
    """The block with the gate of M4 brought out as the port XF, where the loop is broken."""
    lines = text.split("\n")
    for line in (SUBCKT_LINE, GM_CELL_LINE):
        if sum(1 for one in lines if one.split() == line.split()) != 1:
            raise BenchError(f"the netlist does not hold the line '{line}' once")
    for index, one in enumerate(lines):
        if one.split() == SUBCKT_LINE.split():
            lines[index] = SUBCKT_LINE + " XF"
        elif one.split() == GM_CELL_LINE.split():
            lines[index] = GM_CELL_LINE.replace(" X P ", " XF P ")
    return "\n".join(lines)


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
    (folder / "ddcc_cut.spice").write_text(cut(netlist.read_text()))
    if header.resolve() != (folder / "header.spice").resolve():
        shutil.copy(header, folder / "header.spice")
    for name in FILES:
        shutil.copy(BENCHES / name, folder / name)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=folder, capture_output=True, text=True)
    print(done.stdout, end="")
    print(done.stderr, end="", file=sys.stderr)
    if done.returncode != 0 or ERROR.search(done.stdout + done.stderr):
        raise BenchError(f"ngspice failed on {folder / 'stability.sp'} (exit {done.returncode})")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(2)
