# Study of the gm cell

We sized the degeneration and the sinks of `ddcc_gm` against cases 1 and 4 of the second review of the plan. This note gives the runs and their figures, and what the choice costs in offset and area.

The cell as built has the input quad at 8 fingers of 10/2 um each (160 um2 a device), the sinks MB1 to MB4 at 8 fingers of 10/20 um each (1600 um2 a device) and two R_D of 480 squares of res_high_po_0p69 in 16 segments each, 164 kohm at tt. The first sizing had a quad of 16 fingers of 5/1 um and sinks of 8 fingers of 5/20 um, and the sections on cases 1 and 4 and on mismatch were run on it. The last section gives why the quad and the sinks grew. The plan had sinks of 256 um2 at gm/ID near 4 /V and R_D of 40 squares of res_xhigh_po. The first builds drew R_D as 80 squares of res_xhigh_po_2p85, also 164 kohm at tt, and the section on the resistor gives why it changed.

## How the runs were made

Every simulated figure below comes from a deck in `benches/study/`, run from that folder as

    ngspice -b corner_CORNER.sp DECK.sp

with one thread per run. The corner files load the kit's continuous models with its corner parameters, from the kit under `$PDK_ROOT`, which ngspice expands in `.include`. The decks written by a Python script (`sink_choice.py`, `gm_cell_mc.py`) write into `build/study/` and are run the same way. Mismatch runs use `corner_tt_mm.sp` and `.option seed=1` unless `--seed` gives another.

Some figures are hand arithmetic on the kit's models rather than deck output. They are the offsets of the quad, the sinks and the cell (0.75, 1.37 and 1.56 mV, or 0.81, 1.38 and 1.60 mV with the kit's size factor), the hand column of the sink mismatch table and the resistor figures of the next section, and each is called a hand figure where it stands.

| corner | devices | R and C | supply | temperature | locked |
|---|---|---|---|---|---|
| tt | tt | typical | 1.8 V | 27 C | yes |
| ss | ss | high | 1.62 V | 125 C | yes |
| ff | ff | low | 1.98 V | -40 C | yes |
| ff_hot | ff | low | 1.62 V | 125 C | no |
| ss_cold | ss | high | 1.62 V | -40 C | no |
| ff_highpass | ff | high | 1.98 V | -40 C | no |
| ss_lowpass | ss | low | 1.62 V | 125 C | no |

The first two extra corners are the ones the review names. ff_hot gives the lowest R_D with the fastest devices, and ss_cold gives the least headroom under the sinks. ff_highpass is where the offset at X is largest. `offset_sensitivity.py` and `power_up.sp` run the whole DDCC+ from `cells/` at any of these corners (`doc/studies/ddcc_schematic.md`).

The study's ss and ff pair the devices with high and low resistors. The kit's own sections tt, ss and ff all carry typical resistors, so a figure at the kit's ss is not one at the study's ss.

## The degeneration resistor

The kit's res_xhigh_po writes its body as rbody (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)) with bp2 = -0.1228. That expression turns negative once a 22.8 um segment carries about 150 V, and every false solver state found in the third review sat on it. It is also why ngspice drops the body's tc1 and tc2, so every run held R_D flat over temperature, while the card gives 22% less at 125 C. res_high_po is a plain resistor model of 325 ohm a square at tt with tc1 = 0.514e-3 /K and tc2 = 1.22e-6 /K2 from 30 C, which ngspice applies. Each segment also has one head of 345.8 ohm over (W + 0.156 um) that has no coefficient.

`res_temp.sp` runs one segment of each over temperature:

| corner | 8 squares of res_xhigh_po_2p85 at -40 / 27 / 125 C | 30 squares of res_high_po_0p69 at -40 / 27 / 125 C |
|---|---|---|
| tt | 16.36 / 16.36 / 16.35 kohm | 9.99 / 10.27 / 10.88 kohm |
| ss, high resistors | 18.81 / 18.82 / 18.80 kohm | 11.19 / 11.51 / 12.19 kohm |
| ff, low resistors | 13.91 / 13.91 / 13.90 kohm | 8.66 / 8.91 / 9.43 kohm |

The res_high_po figure at tt and 125 C agrees with the hand figure from the card, 409 ohm of head plus 9.88 kohm of body times 1.060, to 0.01%.

We kept R_D at the old 164 kohm at tt, so that the slope and the offset table stay where they were, and chose the width from matching and area. The kit gives the body a mismatch of 2.06% um over the square root of its area, and each head 6.3% over the square root of its width in um. For 164 kohm the hand figures are:

| resistor | squares | body area a resistor | sigma of one R_D, body / heads / both | fits 11,500 um2 |
|---|---|---|---|---|
| res_xhigh_po_2p85, 10 segments (before) | 80 | 650 um2 | 0.179% / 0.005% / 0.179% | yes, 10141 um2 |
| res_high_po_0p69, 16 segments (built) | 480 | 228 um2 | 0.131% / 0.076% / 0.151% | yes, 9795 um2 |
| res_high_po_1p41, 10 segments | 496 | 988 um2 | 0.066% / 0.023% / 0.069% | no |

res_high_po_1p41 would halve the mismatch, but its 70 um segments, or 35 um segments in a row of 20 that outgrows the quad's width, make the column of the floorplan taller than the sinks. By a hand estimate of the floorplan the cell then passes 11,500 um2. res_high_po_0p69 matches better than the old resistor at a third of its body area. In 16 segments its squares must be a multiple of 8 for each segment to land on the grid. 16 segments of 20.7 um keep the block shorter than the old one, and more segments would add heads, whose mismatch is already more than half the body's. 480 squares give 164.4 kohm at tt by hand and in `res_temp.sp`, 0.4% above the old resistor.

The drawn cell is 9795 um2 in `signoff run signoff/ddcc.toml`, which passes drc, lvs, pex and rebuilt. The two chains use the order ABAABBABBABABBAABABBAABAABABAABB between two dummies, with equal centroids, second moments and mean distances, which `tests/test_ddcc_gm_layout.py` recovers from the drawn GDS.

## Case 1: control of X with all inputs in the window

With Y1 = 1.4 V and Y2 = Y3 = 0.8 V, X must settle at 1.4 V, and each pair then carries 0.6 V of differential input. We judge the pair by its incremental transconductance there, as a fraction of its value at zero input. A fraction near zero means the pair is fully steered and the loop has lost X.

`gm_pair.sp` sweeps one pair at a time, with R_D in res_xhigh_po_2p85 as the first builds drew it. Pair a is the plan's (80/1 input, 40 squares, gm/ID 4 sink). Pair f has 80 squares with the 35/31 um sink `sink10` of `gm_parts.sp`, which is larger than the built sink. The built cell itself is run in `gm_case1.sp` below.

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

`gm_case1.sp` then runs the built cell itself, from `cells/ddcc_gm.spice`, with P and N held at 1.5 V and the sinks biased by a diode of their own size. It takes the slope of I(P) - I(N) against X, with both currents taken into the cell as the deck's `i(vn) - i(vp)` gives them, first with all inputs at VREF, then with the case's inputs at the balance point, X = 1.4 V. The slope is negative, since a rise of X steers current into N. ngspice applies res_high_po's temperature coefficients in these runs.

| corner | slope at VREF, IBIAS 1.0 | slope ratio, IBIAS 1.0 | IBIAS 0.8 | IBIAS 1.2 |
|---|---|---|---|---|
| tt | -11.08 uS | 0.94 | 0.86 | 0.97 |
| ss | -9.26 uS | 0.96 | 0.92 | 0.98 |
| ff | -13.16 uS | 0.89 | 0.69 | 0.95 |
| ff_hot | -11.59 uS | 0.91 | 0.80 | 0.95 |
| ss_cold | -10.45 uS | 0.96 | 0.90 | 0.97 |

The corners ff_hot and ss_cold are the two supply and temperature crossings of `doc/studies/ddcc_schematic.md`, and the three IBIAS columns its IBIAS crossings. The loop keeps at least 69% of its transconductance at the case's inputs in every run. Its worst point is ff with low resistors at -40 C, 0.690 at 0.8 IBIAS, where R_D is 3% under its value at 27 C. At ff, 125 C and 0.8 IBIAS the cell keeps 0.80, because R_D rises by 6% there.

With R_D in res_xhigh_po_2p85 the same deck gave 0.696 at ff and 0.73 at ff_hot, both at 0.8 IBIAS, but only because ngspice held R_D flat. A stand-in runner, `gm_tempco.py`, scaled each segment's length by the card's tc1 and tc2 and ran the case at 125 C. It gave 0.64 at the kit's tt, ss and ff sections with typical resistors, 0.76 at ss with high resistors and 0.44 at ff with low resistors. That runner and its test went with the last res_xhigh_po cell, since no block draws that resistor now.

The value of R_D does little for the other edge of case 1. `gm_case1_y2.sp` steps Y2 from 0.8 to 0.9 V on the gm cell alone at 1.2 IBIAS, with the loop closed by a behavioural gain. It gives a gain error of 0.80% at tt and 0.88% at ss. We ran it at ss on copies of the cell with the segments at 20.01 and 21.39 um, R_D at 0.97 and 1.03 times the built one, and on the kept res_xhigh_po cell of `tests/cases/operating_point/xhigh/`. They give 0.83%, 0.92% and 0.79%. `gm_case1.sp` on the same two copies gives a case-1 retention at ff and 0.8 IBIAS of 0.64 and 0.74, so R_D stays at 480 squares.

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

The cell's offset at X refers each sink's current error through (R_D + 2/gm) / 2, as the plan's offset table does. The built cell's slope at VREF, 11.08 uS in magnitude, gives R_D + 2/gm = 180 kohm at tt. By hand and without the size factor, the quad gives 0.75 mV (16 fingers of 5 um2, four devices) and the four sinks 1.37 mV, 1.56 mV together. With the size factor the hand figures are 0.81 mV for the quad and 1.38 mV for the sinks, 1.60 mV together. `gm_cell_mc.py` runs 30 copies of the built cell at tt_mm, each held at balance by a behavioural gain on I(P) - I(N). On the cell with R_D in 8 segments it gave 1.38 mV one sigma with a mean of 0.13 mV. On the cell with 10 segments of res_xhigh_po_2p85 the same deck and seed gave 1.64 mV with a mean of -0.43 mV, and on the cell as built, with 16 segments of res_high_po_0p69, they give 1.20 mV with a mean of 0.23 mV. The cells draw different samples, since the segments change the order of the draws, and a 30-sample sigma spreads about 13% on its own. The hand figure, 1.60 mV, does not depend on the resistor.

## Gain error from the match of R_D (review R10)

The gain from Y1 or Y2 to X is the ratio of the two pairs' transconductances, 1/(R_D + 2/gm) each, so a mismatch of the two R_D reaches the gain times R_D/(R_D + 2/gm) = 0.91. By hand that is 0.91 x sqrt(2) x 0.151% = 0.195% one sigma with res_high_po_0p69, against 0.23% with the old resistor.

`gm_cell_mc.py --figure gain` writes a deck of copies of the cell, each held at balance by a behavioural gain as in the offset run, and takes each copy's gain from Y1 and from Y2 between VREF - 0.1 V and VREF + 0.1 V. One ngspice run of 100 copies needs more than 8 GB, so we ran five decks of 20 copies at seeds 1 to 5 at tt_mm and pooled them with `gm_cell_mc.py --summary`. `--no-resistor-mismatch` sets the kit's mismatch coefficients of both resistor bodies and of the heads to zero. The kit's expressions still make their random draws, so the devices keep their samples: ten offset samples at seed 1 agree with and without it to within 4 uV. `--cell` runs the res_xhigh_po cell kept in `tests/cases/operating_point/xhigh/`.

| cell | mismatch | gain error from Y1, mean / sigma | from Y2, mean / sigma |
|---|---|---|---|
| res_high_po_0p69 (built) | all | 0.005% / 0.215% | 0.020% / 0.215% |
| res_high_po_0p69 (built) | devices only | -0.009% / 0.017% | 0.006% / 0.016% |
| res_xhigh_po_2p85 (before) | all | -0.018% / 0.251% | -0.006% / 0.251% |
| res_xhigh_po_2p85 (before) | devices only | -0.009% / 0.015% | 0.003% / 0.015% |

R_D sets the sigma, and the new resistor lowers it by 14%. The runs read about 10% above the hand figures, within the spread of a 100-sample sigma. At 3 sigma the match gives 0.65% of gain error, on top of the 0.59% that the gain bench gives for Y2 at ss without mismatch, so a part at 3 sigma can pass 1% on silicon. The signoff rows run without mismatch and cannot show it.

## What the choice costs

- Doubling R_D doubles every current-source term of the plan's offset table. The sinks alone now give about 1.38 mV by hand against the plan's 0.41 mV, although their gate area is three times the plan's. The fold sources and mirrors will double likewise, and case 4 also lowers their gm/ID headroom. The plan's total of 1.26 mV cannot hold, and the offset budget must be redone with the fold. This stands on `signoff/pending`.
- The cell is 16260 um2 in its signoff run, 168.1 x 96.7 um, against 20000 um2 of stretch area for the whole DDCC+. The first sizing's cell was 9795 um2, and our floorplan's budget of 11500 um2 no longer holds (`tests/test_ddcc_gm_layout.py`, a listed miss).
- A larger R_D would keep more of case 1 at ff and 0.8 IBIAS (96 squares of res_xhigh_po_2p85 kept 0.87 with R_D flat), and would raise the sink term in step with it. We kept 164 kohm because the offset is the tighter of the two.

## Sizing for the offset at the cold crossings

The offset at X misses 6 mV at 3 sigma with ff devices, high passives and -40 C on the first sizing, -6.08 mV over 200 samples (`signoff/ddcc_crossings.toml`). There R_D is 12% higher and the sinks run at a higher gm/ID, and the sinks hold about three quarters of the variance (`doc/studies/ddcc_schematic.md`, Offset). A sink's share is gm/ID times its threshold sigma, and in strong inversion that falls only with the length, which the models end at 20 um. So the sinks took the width instead: 10/20 um fingers run nearer weak inversion, where gm/ID grows more slowly than the area.

| sink, 8 fingers | gm/ID at tt | 1% knee at ss_cold | I/Isat at 0.21 V, ss_cold | 1% knee at ss |
|---|---|---|---|---|
| 5/20 um (first sizing) | 12.8 | 0.181 V | 0.994 | 0.245 V |
| 10/20 um (built) | 16.1 | 0.157 V | 0.996 | 0.204 V |

These are from `sink_choice.py --only w5l20x8,w10l20x8`, run at tt, ss_cold and ss. The wider sink also keeps its current to a lower drain voltage. By hand and without the size factor, its share of the offset falls by 11%, from gm/ID x 3.356 mV um / sqrt(800 um2) to the same at 1600 um2.

The quad took a gate of 2 um at half its W/L, 8 fingers of 10/2 um, which doubles its area and cuts its share by 29%. `gm_sink.sp` gives the VGS of the quad as built at 5 uA:

| corner | VGS, 80/1 um (first sizing) | VGS, 80/2 um as 8 x 10/2 um (built) | left to the sink, built |
|---|---|---|---|
| tt | 0.517 V | 0.524 V | 0.276 V |
| ss | 0.453 V | 0.458 V | 0.342 V |
| ff | 0.558 V | 0.567 V | 0.233 V |
| ss_cold | 0.591 V | 0.598 V | 0.202 V |

At ss_cold the sink keeps 45 mV above its knee. A quad of 16 fingers of 10/2 um, at the first W/L, would have quartered its share. With it Y2's gain error read 1.15% at ff, 125 C and 1.62 V, and the phase margin 58.5 degrees there, against 0.37% and 70.6 degrees as built (`doc/studies/ddcc_schematic.md`, Crossings). Its lower VGS leaves M4 less VDS with X at the top of the window, and its gates load the loop more.

