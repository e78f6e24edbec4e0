# Study of the DDCC+ schematic

`dogmid size ddcc --spec specs/ddcc.toml` sizes the whole block from the gm/ID tables and writes its schematic, `cells/ddcc.spice` once `make views` has copied it. This note gives the design as sized, how its predictions compare with ngspice, the offset budget, and the first runs of the gain, offset and supply benches at the locked corners and at the crossings.

## The design

The block keeps the gm cell `ddcc_gm` as issue 7 built it. Around it the sizing adds four parts.

| part | devices | what they do |
|---|---|---|
| fold | MF1, MF2 PMOS sources, MC1, MC2 PMOS cascodes, MN1 to MN4 low-voltage NMOS cascode mirror | P and N each carry 12.5 uA from VDD. The input pairs take 10 uA of it and 2.5 uA folds down. The mirror's diode side is on N and its output on P, which is node O |
| X follower | MXN with its regulated cascode MXC, amplifier MXA and load MXL, and MXP with its long-L cascode MXPC | class A, 40 uA. O drives MXN, and the Miller capacitor CC (cap_mim_m3_1) joins X and O |
| Z copies | MZN, MZC, MZA, MZL, MZP, MZPC, and MZD, MZE | copies of the X stack. MZD and MZE draw 0.625 uA each from ZP and XP and drive MZPC's gate, so that ZP follows XP (review case S2) |
| bias tree | MSIN diode at IBIAS, sinks MSBP to MSZE, PMOS diodes MBP, MBC, MBX, MBXC, and MBN with its feed MBNP | every bias current is a whole number of 0.625 uA sink fingers, each a finger of the input sinks' own 5/20 um |

The loop closes through M4. A rise of X steers pair B's current into N, which starves the mirror's diode side, so the mirror sinks less from O, O rises, MXN pulls harder and X falls.

### How the sizes follow from the choices

- The fold sources' gate sits 0.1 V above VSS at ss, -40 C and 1.62 V (review case 4), where the sink under their bias diode still keeps its current. That fixes their current per width. At tt this gives gm/ID = 4.56.
- A source's current mismatch falls with its length, not its gm/ID, once it is in strong inversion. So the sizing stacks 20 um devices in series, and searches stack counts for the least gate area whose contributor table meets `offset_sigma`. It chose three for MF1 and MF2 and three for MN1 and MN2.
- The cascode bias MBC puts VCP a source VSD of 0.45 V plus the cascode's VSG below VDD at tt. At ss and -40 C it would need more than the supply, so VCP sits near VSS there and P near 1.26 V.
- Each diode is drawn from its copy's width, corrected by the table for the copy's lower drain voltage. Copies of a diode use the diode's own finger, more of them or a longer stack. In `dogmid predict` on an earlier sizing, a 2.5 um diode set its 5 um copies 23% low, and a 2.5 um copy of a 4.5 um diode ran 27% high.
- Every finger is a whole number of half microns up to 5 um. At 3.43 um and 20 um length the pfet bin fails ngspice's parameter check at ss.
- Each finger carries drain and source areas of 0.29 um of diffusion. Without junction areas nothing clamps a node outside the rails, and the operating point of the block often landed on states with nodes a volt beyond VDD or VSS.

## Predictions against ngspice

`dogmid predict` runs the sized netlist at tt, 27 C and 1.8 V with 1 pF on X and the loop cut at the gate of M4, and lists every device's current and gm beside the prediction. `tests/test_predict.py` runs the same comparison and holds currents to 25%, gm to 30% and the unity-gain frequency to 35%. A few rows of its output on the committed netlist:

| figure | predicted | ngspice | ratio |
|---|---|---|---|
| MF1 current | 12.5 uA | 12.6 uA | 1.008 |
| MF1 gm (stack of three) | 57.0 uS | 56.8 uS | 1.003 |
| MC1 current (fold branch) | 2.5 uA | 2.63 uA | 1.051 |
| MN1 gm (stack of three) | 12.4 uS | 13.1 uS | 1.059 |
| MXN current | 40 uA | 40.6 uA | 1.014 |
| MXN gm | 599 uS | 604 uS | 1.008 |
| MXA gm | 19.9 uS | 17.7 uS | 1.119 |
| unity-gain frequency | 3.08 MHz | 2.72 MHz | 1.133 |

The worst device ratio is 1.119. The stacks' gm in ngspice is solved from each level's gm, gds and gmbs with both ends of the stack held.

The loop has 46.9 degrees of phase margin at tt into 1 pF in the same run. The prediction table's 87 degrees at ss comes from the Miller pole split alone and leaves out the lag of the fold. The mirror's stacked diode puts a pole and zero near 300 kHz, and the loop's transconductance above them is half the gm cell's slope of 11.1 uS, which the sizing takes into account. The plan asked for 60 degrees, and the shortfall stands on `signoff/pending`.

`dogmid size` predicts an X resistance at 100 kHz of 63 ohm at ss and I(X) = -20 uA, and 28 ohm at +20 uA, against the 50 ohm limit. The xres bench does not exist yet.

## Offset

The contributor table refers every source to X. A quad device's threshold error goes straight to X. A current source's error goes through the gm cell's slope, so an input sink's share is its relative mismatch times I_B R_D / 2 and a fold source's its relative mismatch times 12.5 uA over 11.06 uS. Threshold mismatch is 3.356 mV um for nfet_01v8, with the card's size factor, and 5.856 mV um for pfet_01v8.

| contributor | devices | gate area each | one sigma at X |
|---|---|---|---|
| input quad M1 to M4 | 4 | 80 um2 | 0.812 mV |
| input sinks MB1 to MB4 | 4 | 800 um2 | 1.261 mV |
| fold sources MF1, MF2 | 2 | 7800 um2 | 0.483 mV |
| fold mirror MN1, MN2 | 2 | 540 um2 | 0.231 mV |
| total | | | 1.592 mV |

The gm cell alone gives 1.50 mV of it. The spec file asks for 1.6 mV rather than 1.7 mV, so that mean +- 3 sigma stays inside 6 mV while the 30-sample estimate reads up to 25% high. With two stacked devices in each fold source the table gave 1.68 mV at 3400 um2 a source.

`signoff run signoff/ddcc.toml` runs the offset bench over its 30 fixed-seed samples at tt. It gave a mean of -0.34 mV and a sigma of 1.76 mV, so mean - 3 sigma = -5.61 mV against the limit of -6 mV. That is 11% above the table, inside the spread of 30 samples. The margin is 0.39 mV, and the input sinks of the gm cell are the largest term. Growing them would take a stacked sink in the gm cell's layout.

## Supply current

| IBIAS | predicted | tt | ss | ff |
|---|---|---|---|---|
| 1.0 times | 118.1 uA | 120.6 uA | 120.1 uA | 120.1 uA |
| 1.2 times | 141.8 uA | 144.9 uA | 143.2 uA | 144.8 uA |

The bench counts I(VDD) plus IBIAS, since IBIAS is fed from the same supply. The measured figures are from `signoff run signoff/ddcc.toml` in `make check`, like those of the next section.

## Gain error at the locked corners

The gain bench steps each Y alone by -0.3 to +0.3 V. It also steps Y1 and Y2 by 0.1 V toward VREF about case 1 of the review (Y1 = 1.4 V, Y2 = Y3 = 0.8 V) and about its mirror. Y3 takes no step about those points, since X then sits on the edge of its window and any step of Y3 inside the input window takes X past VREF +- 0.3 V.

| row | tt | ss | ff |
|---|---|---|---|
| gain_error_y1 | 0.010% | 0.021% | 0.012% |
| gain_error_y2 | 0.32% | 0.52% | 0.17% |
| gain_error_y3 | 0.004% | 0.012% | 0.004% |

Y2 has the largest error at every corner. We have not yet traced which part of the block sets it.

## Crossings

Each crossing ran once on the committed schematic, outside CI, from a copy of the project, as

    signoff sim signoff/ddcc.toml gain --schematic --corner ss --at temp=-40
    signoff sim signoff/ddcc.toml gain supply --schematic --corner ff --at temp=125 --at vdd=1.62
    signoff sim signoff/ddcc.toml gain --schematic --corner CORNER --at ibias_scale=0.8,1.2
    signoff sim signoff/ddcc.toml supply --schematic --corner CORNER --at ibias_scale=0.8

| crossing | Y1 | Y2 | Y3 | supply at 1.0 and 1.2 times |
|---|---|---|---|---|
| ss, -40 C, 1.62 V | 0.011% | 1.19% | 0.010% | 114.7 and 135.8 uA |
| ff, 125 C, 1.62 V | 0.030% | 359% (false state) | 0.010% | 120.3 and 144.0 uA |
| tt, 0.8 IBIAS | 799% (false state) | 0.08% | 0.010% | 95.8 uA |
| tt, 1.2 IBIAS | 0.010% | 0.76% | 0.010% | |
| ss, 0.8 IBIAS | 0.014% | 0.18% | 0.003% | 96.2 uA |
| ss, 1.2 IBIAS | 0.10% | 0.95% | 0.020% | |
| ff, 0.8 IBIAS | 0.027% | 0.36% | 0.003% | 95.6 uA |
| ff, 1.2 IBIAS | 0.010% | 0.60% | 0.003% | |

The supply deck measures at its IBIAS and 1.2 times that, so the 0.8 rows give the 0.8 figure in the table. The 1.2 times figure of the locked corners stands in the previous section.

- At ss, -40 C and 1.62 V, Y2 misses by 0.19%. The worst steps are those of Y2 about case 1 and about its mirror, 1.19% and 1.18%, where one device of the quad leaves an input of 0.8 V. The one-input steps of Y2 give 0.64% there. This is the corner that case 4 of the review names, where 0.21 V is left under the input sinks at an input of 0.8 V.
- At ss and 1.2 times IBIAS, Y2 comes within 0.05% of the limit.
- Two runs landed on false states of the solver that the transient restart did not leave. At ff, 125 C and 1.62 V, point 11 (Y2 = 1.3 V) ended with X at VDD. At tt and 0.8 IBIAS, point 3 (Y1 = 1.0 V) ended with X at VDD and with the sources of M1 and M4 at -0.80 V and 3.58 V, beyond the rails. A walk to the ff point from VREF by a DC sweep did not settle it, nor did transient restarts with four other step sizes settle the tt point. Both crossings stand on `signoff/pending` with their figures.

## False states of the solver

ngspice often converges on states that the circuit cannot reach: nodes of the gm cell a volt or more beyond the rails, and the supply delivering current backwards. A run of the kit's xhigh_po expression at such voltages also overflows and voids the run. The benches handle this openly.

- Every deck gives the solver a start near the working point with a `.nodeset` on P, N and the gm cell's sources, and shunts every node with 1 Tohm.
- After each operating point the deck checks X against V(Y1) - V(Y2) + V(Y3). A point that strays by more than 50 mV restarts with a transient from power-up, and the deck keeps what that gives. signoff notes each such restart.
- A false state that survives the restart shows up as a failed figure, as at the two crossings above.

## What the sizing costs

The gate area of the block is 25408 um2 before layout, against the 20000 um2 stretch area of the whole block. The two fold sources take 15600 um2 of it for the offset, the gm cell 3520 um2 and the X and Z cascodes 1920 um2. The Miller capacitor is 219 fF, drawn as a square of 10.32 um.
