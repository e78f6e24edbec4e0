import argparse
import ast
import operator
import os
import re
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CELL = ROOT / "cells" / "ddcc_gm.spice"
BENCH = HERE / "gm_tempco.sp"
HOT = 125

# The card is the file that the corner decks and the kit's sections load, models_resistors.spice under
# $PDK_ROOT/sky130A/libs.tech/combined/continuous. Its subcircuit sky130_fd_pr__res_xhigh_po gives the body
# coefficients on the line ".model resbody r tc1 = {...} tc2 = ... tnom = ...".
CONTINUOUS = "sky130A/libs.tech/combined/continuous"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"

# RUNS
# name: corner lines, resistor parameters that those lines load
KIT_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
RUNS = {
    "kit_tt": ([".param supply=1.8", f".temp {HOT}", f".lib {KIT_LIBRARY} tt"], "nom"),
    "kit_ss": ([".param supply=1.8", f".temp {HOT}", f".lib {KIT_LIBRARY} ss"], "nom"),
    "kit_ff": ([".param supply=1.8", f".temp {HOT}", f".lib {KIT_LIBRARY} ff"], "nom"),
    "study_ss": (HERE / "corner_ss.sp", "high"),
    "study_ff_hot": (HERE / "corner_ff_hot.sp", "low"),
}
PORTS = {"Y1": "y1", "Y2": "y2", "Y3": "y3", "X": "x", "P": "p", "N": "n", "VBN": "vbn", "VDD": "vdd", "VSS": "0"}
RESULT = re.compile(r"case 1 at IBIAS scale (\S+): slope at VREF = (\S+) uS, X at balance = (\S+) V, "
                    r"slope there / slope at VREF = (\S+)")

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class ModelCardError(Exception):
    pass


# MODEL CARD
def evaluate(expression, names, where):
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise ModelCardError(f"{where}: cannot evaluate '{expression}'")

    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise ModelCardError(f"{where}: cannot evaluate '{expression}'") from None
    return value(tree.body)


def sheet_resistance(pdk, corner):
    path = pdk / CONTINUOUS / f"parameters_res_{corner}.spice"
    if not path.is_file():
        raise ModelCardError(f"{path}: no such file")
    # Take the braced value only. The Monte Carlo term after it is zero with mc_pr_switch=0.
    match = re.search(rf"^\.param\s+{SHEET}\s*=\s*(\{{[^}}\n]*\}})", path.read_text(), re.M | re.I)
    if not match:
        raise ModelCardError(f"{path}: no line '.param {SHEET} = {{...}}'")
    return evaluate(match.group(1), {"corner_factor": 1.0}, path)


def body_coefficients(pdk):
    path = pdk / CONTINUOUS / "models_resistors.spice"
    if not path.is_file():
        raise ModelCardError(f"{path}: no such file")
    block = re.search(rf"^\.subckt\s+{RESISTOR}\s.*?^\.ends\s+{RESISTOR}\b", path.read_text(), re.M | re.S | re.I)
    if not block:
        raise ModelCardError(f"{path}: no subcircuit {RESISTOR}")
    model = re.search(r"^\.model\s+resbody\s+r\s+(.*)$", block.group(0), re.M | re.I)
    if not model:
        raise ModelCardError(f"{path}: no '.model resbody' line in {RESISTOR}")
    fields = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", model.group(1))}
    if missing := [key for key in ("tc1", "tc2", "tnom") if key not in fields]:
        raise ModelCardError(f"{path}: the resbody model of {RESISTOR} has no {', '.join(missing)}")
    return {key: fields[key] for key in ("tc1", "tc2", "tnom")}, path


def resistance_ratio(pdk, corner, temperature):
    coefficients, path = body_coefficients(pdk)
    names = {SHEET: sheet_resistance(pdk, corner)}
    tc1, tc2, tnom = (evaluate(coefficients[key], names, path) for key in ("tc1", "tc2", "tnom"))
    # Count the temperature from the card's tnom, since ngspice's flat value is the card's value there.
    delta = temperature - tnom
    ratio = 1 + tc1 * delta + tc2 * delta ** 2
    if not 0.5 < ratio < 1.5:
        raise ModelCardError(f"{path}: tc1 = {tc1}, tc2 = {tc2} give R({temperature} C)/R({tnom} C) = {ratio}")
    return ratio


# CELL
def scaled_cell(text, ratio):
    lines = []
    segments = 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and any(field.lower().startswith(RESISTOR) for field in fields):
            # Scale the drawn length. The card's 0.06 um end correction then moves each segment by under 0.1%.
            line, found = re.subn(r"(?<=\s)l=([0-9.eE+-]+)",
                                  lambda match: f"l={float(match.group(1)) * ratio:.6g}", line, flags=re.I)
            if found != 1:
                raise ValueError(f"{CELL}: no single l= on '{line}'")
            segments += 1
        lines.append(line)
    if segments == 0:
        raise ValueError(f"{CELL}: no {RESISTOR} segment")
    return "\n".join(lines) + "\n"


def instance(text):
    match = re.search(r"^\.subckt\s+ddcc_gm\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ValueError(f"{CELL}: no subcircuit ddcc_gm")
    ports = [port.upper() for port in match.group(1).split()]
    if sorted(ports) != sorted(PORTS):
        raise ValueError(f"{CELL}: ports {' '.join(ports)} differ from {' '.join(PORTS)}")
    return "xgm " + " ".join(PORTS[port] for port in ports) + " ddcc_gm"


# RUN
def corner_lines(corner):
    if isinstance(corner, Path):
        # Drop the corner file's title line, which would not parse inside another deck.
        return corner.read_text().splitlines()[1:]
    return corner


def temperature(lines):
    match = re.search(r"^\.temp\s+(\S+)", "\n".join(lines), re.M | re.I)
    if not match:
        raise ValueError(f"no .temp in {lines}")
    return float(match.group(1))


def prepare(name, pdk, folder):
    corner, resistors = RUNS[name]
    lines = corner_lines(corner)
    hot = temperature(lines)
    ratio = resistance_ratio(pdk, resistors, hot)
    text = CELL.read_text()
    cell = scaled_cell(text, ratio)
    deck = [f"gm_tempco {name}: R_D scaled by {ratio:.4f} for {hot:g} C, {resistors} resistors", *lines,
            f".include {name}_cell.spice", instance(text), f".include {BENCH}", ".end", ""]
    (folder / f"{name}_cell.spice").write_text(cell)
    (folder / f"{name}.sp").write_text("\n".join(deck))
    return hot, resistors, ratio


def simulate(name, folder):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    results = {float(scale): (float(slope), float(retention))
               for scale, slope, _, retention in RESULT.findall(done.stdout)}
    if done.returncode != 0 or len(results) != 3:
        raise SystemExit(f"gm_tempco: ngspice failed on {name}, see {folder / name}.log")
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=",".join(RUNS), help="comma-separated run names")
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "build" / "study" / "gm_tempco")
    args = parser.parse_args()
    names = args.runs.split(",")
    if unknown := [name for name in names if name not in RUNS]:
        parser.error(f"unknown run {', '.join(unknown)}")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("gm_tempco: PDK_ROOT is not set")
    pdk = Path(os.environ["PDK_ROOT"])

    # Prepare every run before ngspice starts, so that a bad card stops the runner before any simulation.
    args.output.mkdir(parents=True, exist_ok=True)
    try:
        prepared = {name: prepare(name, pdk, args.output) for name in names}
    except (ModelCardError, ValueError) as error:
        raise SystemExit(f"gm_tempco: {error}") from None

    print(f"{'run':<14}{'T':>6}{'R':>7}{'R_D x':>8}{'IBIAS':>7}{'slope at VREF':>15}{'kept':>7}")
    for name in names:
        hot, resistors, ratio = prepared[name]
        for scale, (slope, retention) in simulate(name, args.output).items():
            print(f"{name:<14}{hot:>6g}{resistors:>7}{ratio:>8.4f}{scale:>7.1f}{slope:>12.2f} uS{retention:>7.3f}")


if __name__ == "__main__":
    main()
