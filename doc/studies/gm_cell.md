# Study of the gm cell

We sized the degeneration and the sinks of `ddcc_gm` against cases 1 and 4 of the second review of the plan. This note gives the runs and their figures, and what the choice costs in offset and area.

The cell as built has the input quad at 16 fingers of 5/1 um each (80 um2 a device), the sinks MB1 to MB4 at 8 fingers of 5/20 um each (800 um2 a device) and two R_D of 80 squares of res_xhigh_po_2p85 in 8 segments each. The plan had sinks of 256 um2 at gm/ID near 4 /V and R_D of 40 squares.

## How the runs were made

Every figure below comes from a deck in `benches/study/`, run from that folder as

    ngspice -b corner_CORNER.sp DECK.sp

with one thread per run. The corner files load the kit's continuous models with its corner parameters. The decks written by a Python script (`sink_choice.py`, `gm_cell_mc.py`) write into `build/study/` and are run the same way. Mismatch runs use `corner_tt_mm.sp` and `.option seed=1`.

| corner | devices | R and C | supply | temperature | locked |
|---|---|---|---|---|---|
| tt | tt | typical | 1.8 V | 27 C | yes |
| ss | ss | high | 1.62 V | 125 C | yes |
| ff | ff | low | 1.98 V | -40 C | yes |
| ff_hot | ff | low | 1.62 V | 125 C | no |
| ss_cold | ss | high | 1.62 V | -40 C | no |

The two extra corners are the ones the review names. ff_hot gives the lowest R_D with the fastest devices, and ss_cold gives the least headroom under the sinks.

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

`gm_case1.sp` then runs the built cell itself, from `cells/ddcc_gm.spice`, with P and N held at 1.5 V and the sinks biased by a diode of their own size. It takes the slope of I(N) - I(P) against X with all inputs at VREF, then with the case's inputs at the balance point, X = 1.4 V.

| corner | slope at VREF, IBIAS 1.0 | slope ratio, IBIAS 1.0 | IBIAS 0.8 | IBIAS 1.2 |
|---|---|---|---|---|
| tt | 11.1 uS | 0.94 | 0.85 | 0.96 |
| ss | 9.6 uS | 0.95 | 0.91 | 0.97 |
| ff | 13.1 uS | 0.89 | 0.69 | 0.95 |
| ff_hot | 12.4 uS | 0.88 | 0.73 | 0.93 |
| ss_cold | 10.0 uS | 0.96 | 0.92 | 0.98 |

The loop keeps at least 69% of its transconductance at the case's inputs in every run. R_D at tt is 163 kohm, and I_B R_D is about 0.8 V, against the 0.6 V the case needs.

One gap remains. ngspice leaves out the temperature coefficients of the kit's xhigh_po body resistance, because the kit writes that resistance as an expression (`res_temp.sp` gives 16.36 kohm for 8 squares at -40, 27 and 125 C alike). The model card's tc1 of about -2.47e-3 /K and tc2 of 2.7e-6 /K2 would make R_D about 22% lower at 125 C, so the 80 squares act like about 62 at ff_hot. The 60-square pair in `gm_pair.sp` keeps 0.34 at ff_hot and 0.8 IBIAS, which is the best estimate we have of that point. The loop still holds X there, with a third of its gain. This gap is listed on `signoff/pending`.

The gain bench is not built yet. When it is, it adds this input combination at every corner, which `signoff/pending` holds as a rule.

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

We took 5/20 um x 8. By the hand figures of the next section it halves the first build's mismatch at three times its area, while 5/20 um x 16 would gain only about 12% more for twice the area again. It holds 99.4% of its current at ss_cold, where 0.210 V is left, and at ss its knee of 0.245 V sits 0.10 V under the 0.347 V that is left there.

## Mismatch of the sinks and of the cell

The kit's mismatch model gives a threshold sigma of 3.356 mV um over the square root of each finger's area. For two sinks of n fingers of W x L, the hand figure of sigma of (Ia - Ib)/I is gm/ID x sqrt(2) x 3.356 mV um / sqrt(n W L). `sink_choice.py --mismatch` runs 30 pairs of each candidate at tt_mm.

| sink | sigma of (Ia - Ib)/I, 30 pairs | hand, gm/ID at tt |
|---|---|---|
| 4/8 um x 8 (first build) | 0.414% | 0.474% |
| 5/20 um x 8 (built) | 0.274% | 0.215% |
| 5/20 um x 16 | 0.153% | 0.190% |
| 2.5/20 um x 8 | 0.227% | 0.219% |
| 5/16 um x 8 | 0.181% | 0.260% |

With 30 pairs the estimated sigma has a spread of about 13% of its own, and the runs differ from the hand figures by up to 30% either way. So we rank the candidates by the hand figure. A second run of 200 pairs of the two built sinks (`sink_choice.py --mismatch --pairs 200 --only built,w5l20x8`) gives 0.487% for the first build and 0.232% for 5/20 um x 8, within 3% and 8% of the hand figures.

The cell's offset at X refers each sink's current error through (R_D + 2/gm) / 2, as the plan's offset table does. The built cell's slope at VREF gives R_D + 2/gm = 2 / 11.1 uS = 180 kohm at tt. The hand figures are then 0.75 mV for the quad (16 fingers of 5 um2, four devices) and 1.37 mV for the four sinks, 1.56 mV together. `gm_cell_mc.py` runs 30 copies of the built cell at tt_mm, each held at balance by a behavioural gain on I(N) - I(P), and gives 1.38 mV one sigma with a mean of 0.13 mV.

## What the choice costs

- Doubling R_D doubles every current-source term of the plan's offset table. The sinks alone now give about 1.37 mV against the plan's 0.41 mV, although their gate area is three times the plan's. The fold sources and mirrors will double likewise, and case 4 also lowers their gm/ID headroom. The plan's total of 1.26 mV cannot hold, and the offset budget must be redone with the fold. This stands on `signoff/pending`.
- The cell is 16746 um2 in its signoff run, against 20000 um2 of stretch area for the whole DDCC+. The sinks take 208 x 27 um of it. The stretch area row is expected to miss, which also stands on `signoff/pending`.
- A larger R_D (96 squares) would keep 0.87 at ff and 0.8 IBIAS, and would raise the sink term to about 1.6 mV. We kept 80 squares because the offset is the tighter of the two.
