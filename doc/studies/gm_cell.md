# Study of the gm cell

We sized the degeneration and the sinks of `ddcc_gm` against cases 1 and 4 of the second review of the plan. This note gives the runs and their figures, and what the choice costs in offset and area.

The cell as built has the input quad at 16 fingers of 5/1 um each (80 um2 a device), the sinks MB1 to MB4 at 8 fingers of 5/20 um each (800 um2 a device) and two R_D of 80 squares of res_xhigh_po_2p85 in 10 segments each. The plan had sinks of 256 um2 at gm/ID near 4 /V and R_D of 40 squares.

## How the runs were made

Every simulated figure below comes from a deck in `benches/study/`, run from that folder as

    ngspice -b corner_CORNER.sp DECK.sp

with one thread per run. The corner files load the kit's continuous models with its corner parameters, from the kit under `$PDK_ROOT`, which ngspice expands in `.include`. The decks written by a Python script (`sink_choice.py`, `gm_cell_mc.py`) write into `build/study/` and are run the same way. Mismatch runs use `corner_tt_mm.sp` and `.option seed=1`. `gm_tempco.py` writes and runs its own decks, as the section on case 1 says.

Some figures are hand arithmetic on the kit's mismatch model rather than deck output. They are the offsets of the quad, the sinks and the cell (0.75, 1.37 and 1.56 mV, or 0.81, 1.38 and 1.60 mV with the kit's size factor) and the hand column of the sink mismatch table, and each is called a hand figure where it stands.

| corner | devices | R and C | supply | temperature | locked |
|---|---|---|---|---|---|
| tt | tt | typical | 1.8 V | 27 C | yes |
| ss | ss | high | 1.62 V | 125 C | yes |
| ff | ff | low | 1.98 V | -40 C | yes |
| ff_hot | ff | low | 1.62 V | 125 C | no |
| ss_cold | ss | high | 1.62 V | -40 C | no |

The two extra corners are the ones the review names. ff_hot gives the lowest R_D with the fastest devices, and ss_cold gives the least headroom under the sinks.

The study's ss and ff pair the devices with high and low resistors. The kit's own sections tt, ss and ff all carry typical resistors, so a figure at the kit's ss is not one at the study's ss.

## Case 1: control of X with all inputs in the window

With Y1 = 1.4 V and Y2 = Y3 = 0.8 V, X must settle at 1.4 V, and each pair then carries 0.6 V of differential input. We judge the pair by its incremental transconductance there, as a fraction of its value at zero input. A fraction near zero means the pair is fully steered and the loop has lost X.

`gm_pair.sp` sweeps one pair at a time. Pair a is the plan's (80/1 input, 40 squares, gm/ID 4 sink). Pair f has the built R_D of 80 squares with the 35/31 um sink `sink10` of `gm_parts.sp`, which is larger than the built sink. The built cell itself is run in `gm_case1.sp` below.

| corner | IBIAS | pair a, 40 squares | pair f, 80 squares |
|---|---|---|---|
| tt | 1.0 | 0.17 | 0.94 |
| tt | 0.8 | 0.024 | 0.86 |
| ss | 1.0 | 0.47 | 0.96 |
| ss | 0.8 | 0.20 | 0.91 |
| ff | 1.0 | 0.013 | 0.90 |
| ff | 0.8 | 0.003 | 0.70 |
| ff_hot | 1.0 | 0.13 | 0.88 |
| ff_hot | 0.8 | 0.032 | 0.73 |

So the case held for the plan. At tt the plan's pair keeps 17% of its transconductance, and at ff under 2%.

`gm_case1.sp` then runs the built cell itself, from `cells/ddcc_gm.spice`, with P and N held at 1.5 V and the sinks biased by a diode of their own size. It takes the slope of I(P) - I(N) against X, with both currents taken into the cell as the deck's `i(vn) - i(vp)` gives them, first with all inputs at VREF, then with the case's inputs at the balance point, X = 1.4 V. The slope is negative, since a rise of X steers current into N.

| corner | slope at VREF, IBIAS 1.0 | slope ratio, IBIAS 1.0 | IBIAS 0.8 | IBIAS 1.2 |
|---|---|---|---|---|
| tt | -11.1 uS | 0.94 | 0.85 | 0.96 |
| ss | -9.6 uS | 0.95 | 0.91 | 0.97 |
| ff | -13.1 uS | 0.89 | 0.70 | 0.95 |
| ff_hot | -12.4 uS | 0.88 | 0.74 | 0.93 |
| ss_cold | -10.0 uS | 0.96 | 0.92 | 0.98 |

The table comes from the cell as built, with R_D in 10 segments. The first build's 8 segments gave 0.69 at ff and 0.73 at ff_hot at 0.8 IBIAS, and the same figures elsewhere.

The loop keeps at least 69% of its transconductance at the case's inputs in every run. These runs hold R_D flat over temperature, as ngspice does for this resistor, and their worst point is ff with low resistors at -40 C. R_D at tt is 163 kohm, and I_B R_D is about 0.8 V, against the 0.6 V the case needs.

ngspice leaves out the temperature coefficients of the kit's xhigh_po body resistance, because the kit writes that resistance as an expression (`res_temp.sp` gives 16.36 kohm for 8 squares at -40, 27 and 125 C alike). The model card (`models_resistors.spice` under `$PDK_ROOT/sky130A/libs.tech/combined/continuous`, subcircuit `sky130_fd_pr__res_xhigh_po`) gives tc1 = -1.47e-3 - 5e-7 x the sheet resistance, which is -2.47e-3 /K with typical resistors, and tc2 = 2.7e-6 /K2, both referred to a tnom of 25 C. They make R_D 22% lower at 125 C.

`gm_tempco.py` stands in for the missing coefficients. It reads the cell from `cells/ddcc_gm.spice`, scales the length of each R_D segment by R(125 C)/R(25 C) from the card's tc1 and tc2 at the run's resistor corner, counting from tnom because ngspice's flat value is the card's value there, and runs the case-1 bench `gm_tempco.sp` on that cell at 125 C. It is run from the top of the repository as

    .venv/bin/python benches/study/gm_tempco.py

and writes its decks and logs into `build/study/gm_tempco/`. The kit's sections run at 1.8 V and the study's corners at their own 1.62 V. VDD only ties the deep n-well.

| run | devices | resistors | R_D scale | slope ratio, IBIAS 1.0 | IBIAS 0.8 | IBIAS 1.2 |
|---|---|---|---|---|---|---|
| kit tt | tt | typical | 0.780 | 0.84 | 0.64 | 0.91 |
| kit ss | ss | typical | 0.780 | 0.84 | 0.64 | 0.91 |
| kit ff | ff | typical | 0.780 | 0.84 | 0.64 | 0.91 |
| study ss | ss | high | 0.765 | 0.89 | 0.76 | 0.94 |
| study ff_hot | ff | low | 0.795 | 0.73 | 0.44 | 0.86 |

With the card's coefficients the worst point moves to ff with low resistors at 125 C, where the cell keeps 0.44 of its transconductance at 0.8 IBIAS. At the kit's ss it keeps 0.64. The three kit sections agree to 0.002, because R_D rather than the devices sets the figure. The cell still balances at X = 1.4 V in every run, but the 69% above holds only while R_D stays flat. At -40 C the card's coefficients raise R_D, so the flat runs are the pessimistic ones there. This gap is listed on `signoff/pending`.

The gain bench `benches/gain.sp` takes this input combination and its mirror at every locked corner, and steps Y1 and Y2 by 0.1 V toward VREF about each. `doc/studies/ddcc_schematic.md` gives its figures at the corners and crossings.

## Case 4: headroom under the input sinks

At the lowest input of 0.8 V the sink keeps 0.8 V minus the input device's VGS. `gm_sink.sp` gives that VGS at 5 uA for the 80/1 input with its body on its source.

| corner | VGS of the input | left to the sink |
|---|---|---|
| tt | 0.517 V | 0.283 V |
| ss | 0.453 V | 0.347 V |
| ff | 0.558 V | 0.242 V |
| ss_cold | 0.591 V | 0.210 V |

The plan's sink (4/8 um, 8 fingers) needs 0.35 V for a 1% current deficit at ss_cold and keeps only 85% of its current at the 0.8 V input there. So the case held for the plan's sinks. `sink_choice.py` compares five candidates at a drain of 0.5 V and swept down to 0.1 V, each carrying 5 uA from a diode of its own size.

| sink | gm/ID at tt | 1% knee at ss_cold | I/Isat at 0.21 V, ss_cold | 1% knee at ss |
|---|---|---|---|---|
| 4/8 um x 8 (first build) | 16.0 | 0.160 V | 0.996 | 0.209 V |
| 5/20 um x 8 (built) | 12.8 | 0.181 V | 0.994 | 0.245 V |
| 5/20 um x 16 | 16.0 | 0.157 V | 0.996 | 0.206 V |
| 2.5/20 um x 8 | 9.2 | 0.218 V | 0.988 | 0.301 V |
| 5/16 um x 8 | 13.9 | 0.173 V | 0.995 | 0.231 V |

The first build drew the plan's gate area of 256 um2, but as 4/8 um fingers it runs at a gm/ID of 16 rather than 4. The plan's gm/ID of 4 needs W/L = 6.9/37 um, the sink that `gm_sink.sp` reports above.

We took 5/20 um x 8. By the hand figures of the next section it halves the first build's mismatch at three times its area, while 5/20 um x 16 would gain only about 12% more for twice the area again. At ss its knee of 0.245 V sits 0.10 V under the 0.347 V that is left there.

At ss_cold, where 0.210 V is left, the 99.4% of the table is a knee figure. It compares the current with the saturation line through 0.5 V and 0.7 V, extrapolated down to 0.21 V. Against its own diode the sink carries 97.2% of IBIAS there, which `sink_choice.py` prints as I/IBIAS at 0.21 V. With all four inputs at the bottom of the window the four sinks sit at the same drain voltage, so this loss is common to them. It lowers I_B by 2.8% and costs no offset.

## Mismatch of the sinks and of the cell

The kit's mismatch model gives a threshold sigma of 3.356 mV um over the square root of each finger's area. The nfet_01v8 card then multiplies the threshold shift by a size factor, (0.992 + 0.064/L)(0.965 + 0.245/W)(0.999 + 0.056/(W L)) with W and L in um (`models_fet.spice` under `$PDK_ROOT/sky130A/libs.tech/combined/continuous`). It is 1.08 for the quad's 5/1 um fingers and 1.01 for the sinks' 5/20 um fingers.

For two sinks of n fingers of W x L, the hand figure of sigma of (Ia - Ib)/I is gm/ID x sqrt(2) x 3.356 mV um / sqrt(n W L). The hand column below leaves out the size factor, which is 1.01 to 1.06 for these candidates. `sink_choice.py --mismatch` runs 30 pairs of each candidate at tt_mm.

| sink | sigma of (Ia - Ib)/I, 30 pairs | hand figure, gm/ID at tt |
|---|---|---|
| 4/8 um x 8 (first build) | 0.414% | 0.474% |
| 5/20 um x 8 (built) | 0.274% | 0.215% |
| 5/20 um x 16 | 0.153% | 0.190% |
| 2.5/20 um x 8 | 0.227% | 0.219% |
| 5/16 um x 8 | 0.181% | 0.260% |

With 30 pairs the estimated sigma has a spread of about 13% of its own, and the runs differ from the hand figures by up to 30% either way. So we rank the candidates by the hand figure. A second run of 200 pairs of the two built sinks (`sink_choice.py --mismatch --pairs 200 --only first_build,w5l20x8`) gives 0.487% for the first build and 0.232% for 5/20 um x 8, within 3% and 8% of the hand figures.

The cell's offset at X refers each sink's current error through (R_D + 2/gm) / 2, as the plan's offset table does. The built cell's slope at VREF, 11.1 uS in magnitude, gives R_D + 2/gm = 180 kohm at tt. By hand and without the size factor, the quad gives 0.75 mV (16 fingers of 5 um2, four devices) and the four sinks 1.37 mV, 1.56 mV together. With the size factor the hand figures are 0.81 mV for the quad and 1.38 mV for the sinks, 1.60 mV together. `gm_cell_mc.py` runs 30 copies of the built cell at tt_mm, each held at balance by a behavioural gain on I(P) - I(N). On the cell with R_D in 8 segments it gave 1.38 mV one sigma with a mean of 0.13 mV. On the cell as built, with 10 segments, the same deck and seed give 1.64 mV with a mean of -0.43 mV. The two cells draw different samples, since the segment count changes the order of the draws, and a 30-sample sigma spreads about 13% on its own.

## What the choice costs

- Doubling R_D doubles every current-source term of the plan's offset table. The sinks alone now give about 1.38 mV by hand against the plan's 0.41 mV, although their gate area is three times the plan's. The fold sources and mirrors will double likewise, and case 4 also lowers their gm/ID headroom. The plan's total of 1.26 mV cannot hold, and the offset budget must be redone with the fold. This stands on `signoff/pending`.
- The cell is 10141 um2 in its signoff run, against 20000 um2 of stretch area for the whole DDCC+. The sinks take 87 x 54 um of it. The first build, with the sinks in 4 rows, was 16746 um2.
- A larger R_D (96 squares) would keep 0.87 at ff and 0.8 IBIAS, and would raise the sink term to about 1.6 mV by hand. We kept 80 squares because the offset is the tighter of the two.
