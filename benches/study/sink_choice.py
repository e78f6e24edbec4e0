import argparse
import pathlib

# CANDIDATES
# name: finger width, finger length, fingers, all in parallel as the sink array draws them
CANDIDATES = {
    "first_build": (4.0, 8.0, 8),
    "w5l20x8": (5.0, 20.0, 8),
    "w5l20x16": (5.0, 20.0, 16),
    "w2p5l20x8": (2.5, 20.0, 8),
    "w5l16x8": (5.0, 16.0, 8),
    "w10l20x8": (10.0, 20.0, 8),
}
CURRENT = 5e-6


def subckt(name, w, l, fingers):
    lines = [f".subckt sink_{name} d g s"]
    lines += [f"xf{i} d g s s sky130_fd_pr__nfet_01v8 w={w} l={l}" for i in range(1, fingers + 1)]
    return lines + [".ends", ""]


def deck(candidates, mismatch, pairs):
    lines = ["* sink choice, written by benches/study/sink_choice.py", ".option seed=1", ""]
    for name, size in candidates.items():
        lines += subckt(name, *size)
    lines += ["vctl ctl 0 5u", "vdrain dr 0 0.5"]
    for name in candidates:
        lines += [f"g{name} 0 b{name} ctl 0 1", f"xd{name} b{name} b{name} 0 sink_{name}"]
    if mismatch:
        for name in candidates:
            for index in range(1, pairs + 1):
                for side in "ab":
                    lines += [f"v{name}{side}{index} dr d{name}{side}{index} 0",
                              f"x{name}{side}{index} d{name}{side}{index} b{name} 0 sink_{name}"]
    else:
        for name in candidates:
            lines += [f"v{name} dr d{name} 0", f"x{name} d{name} b{name} 0 sink_{name}"]
    lines += ["", ".control", "set num_threads=1"]
    if mismatch:
        lines += ["op"]
        for name in candidates:
            lines += [f"let sum = 0", f"let sum2 = 0"]
            for index in range(1, pairs + 1):
                lines += [f"let rel = (i(v{name}a{index})-i(v{name}b{index}))/i(v{name}a{index})",
                          "let sum = sum + rel", "let sum2 = sum2 + rel*rel"]
            lines += [f"let mean = sum/{pairs}",
                      f"let sigma = sqrt((sum2 - {pairs}*mean*mean)/{pairs - 1})*100",
                      f'echo "{name}: sigma of (Ia-Ib)/I over {pairs} pairs = $&sigma %"']
    else:
        lines += ["dc vctl 4.9u 5.1u 0.2u"]
        for name in candidates:
            lines += [f"let vb = v(b{name})", "let gmid = 0.04/(vb[1]-vb[0])",
                      "let vgs = (vb[0]+vb[1])/2", f'echo "{name} diode: vgs = $&vgs gm/id = $&gmid"']
        lines += ["dc vdrain 0.1 0.8 0.005"]
        for name in candidates:
            # Read the knee against the line through 0.5 V and 0.7 V, which takes out the output conductance.
            lines += [f"let isk = i(v{name})", "meas dc ilow find isk at=0.5", "meas dc ihigh find isk at=0.7",
                      "let gsat = (ihigh-ilow)/0.2", "let rel = isk/(ilow+gsat*(v(dr)-0.5))",
                      "meas dc knee when rel=0.99 cross=1",
                      "meas dc d021 find rel at=0.21", "meas dc d024 find rel at=0.24",
                      "meas dc i021 find isk at=0.21", f"let share021 = i021/{CURRENT}",
                      f'echo "{name}: knee 1% = $&knee  I/Isat at 0.21 V = $&d021  at 0.24 V = $&d024'
                      '  I/IBIAS at 0.21 V = $&share021"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--pairs", type=int, default=30)
    parser.add_argument("--only", help="comma-separated candidate names")
    args = parser.parse_args()
    names = args.only.split(",") if args.only else list(CANDIDATES)
    if unknown := [name for name in names if name not in CANDIDATES]:
        parser.error(f"unknown candidate {', '.join(unknown)}")
    candidates = {name: CANDIDATES[name] for name in names}
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(deck(candidates, args.mismatch, args.pairs))


if __name__ == "__main__":
    main()
