# Study of the DDCC+ schematic

`dogmid size ddcc --spec specs/ddcc.toml` sizes the whole block from the gm/ID tables and writes its schematic, `cells/ddcc.spice` once `make views` has copied it. This note gives the design as sized, how its predictions compare with ngspice, the offset budget, every bench of `signoff/ddcc.toml` at the locked corners and at the crossings, the planted faults, and how the benches find their operating points.

## The design

The block keeps the gm cell `ddcc_gm` as issue 7 built it, with R_D redrawn in res_high_po_0p69 at the same 164 kohm (`doc/studies/gm_cell.md`). Around it the sizing adds four parts.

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

`dogmid predict` runs the sized netlist at tt and at ss, each with its locked supply, temperature and passives. It lists every device's current and gm at tt, and at both corners the loop's unity-gain frequency and phase margin into 1 pF and the X resistance at 100 kHz with I(X) forced to -20 and +20 uA, beside their predictions. A voltage source between X and the gate of M4 breaks the loop for its gain and keeps its DC point. `tests/test_predict.py` runs the same comparison. It holds currents to 25%, gm to 30% and every loop figure to 30%.

| figure | predicted | ngspice | ratio |
|---|---|---|---|
| MF1 current | 12.5 uA | 12.6 uA | 1.008 |
| MF1 gm (stack of three) | 57.0 uS | 56.8 uS | 1.003 |
| MXN gm | 599 uS | 604 uS | 1.008 |
| unity-gain frequency at tt | 3.23 MHz | 2.71 MHz | 1.19 |
| unity-gain frequency at ss | 2.12 MHz | 1.90 MHz | 1.12 |
| phase margin at tt | 57.8 degrees | 48.9 degrees | 1.18 |
| phase margin at ss | 51.8 degrees | 47.7 degrees | 1.09 |
| X resistance at tt, I(X) = -20 / +20 uA | 48.2 / 21.8 ohm | 53.1 / 24.4 ohm | 1.10 / 1.12 |
| X resistance at ss, I(X) = -20 / +20 uA | 82.6 / 37.0 ohm | 102.2 / 42.3 ohm | 1.24 / 1.14 |

At ss, 125 C, R_D is 6% above its value at 27 C, since ngspice applies res_high_po's coefficients, and the network takes the same factor from the kit's card. With R_D in res_xhigh_po, which ngspice held flat, the X resistance at ss and -20 uA was 99.1 ohm and the phase margins 46.8 and 45.5 degrees.

The predicted loop figures come from a small-signal network of five nodes (P, N, the mirror gate DN, O and X) with every device's values read from the gm/ID tables at the corner. An earlier model took the loop's transconductance as a Miller integrator's with the pole split alone, and gave 87 degrees of phase margin at ss against 45 degrees. Three effects it left out set the loop.

- The fold sources are three 20 um devices in series whose drain end sits near the edge of saturation, 0.26 V across with a saturation voltage of 0.22 V at tt. There its gate-drain capacitance is about 1.3 pF on each of P and N, which puts a pole near 4 MHz, next to the unity-gain frequency. The model finds the stack's levels from the tables and the drain voltage that VCP and the cascode's VSG leave at the corner.
- The mirror's stacks carry DN's signal through their gate capacitance to their inner nodes. Above about 1 MHz that current rivals their gm, so the slow path of the loop turns away from the fast one. The model solves each stack level by level, with its gate capacitances to its own drain and source.
- At 100 kHz the mirror path still carries much of its share, so the X resistance takes the whole loop transconductance there, not half.

The remaining errors have the same sign: the model is about 20% fast and about 10 degrees optimistic. Its bias voltages come from tables of 5 um fingers, while the cascode bias devices are 0.5 to 3 um wide. At tt it puts P 36 mV lower than ngspice does, and the fold sources' gate-drain capacitance falls steeply there. With ngspice's own drain voltage for the fold sources, the model gives 48.8 degrees at tt.

## Offset

The contributor table refers every source to X. A quad device's threshold error goes straight to X. A current source's error goes through the gm cell's slope, so an input sink's share is its relative mismatch times I_B R_D / 2 and a fold source's its relative mismatch times 12.5 uA over 11.01 uS. Threshold mismatch is 3.356 mV um for nfet_01v8, with the card's size factor, and 5.856 mV um for pfet_01v8.

| contributor | devices | gate area each | one sigma at X |
|---|---|---|---|
| input quad M1 to M4 | 4 | 80 um2 | 0.812 mV |
| input sinks MB1 to MB4 | 4 | 800 um2 | 1.267 mV |
| fold sources MF1, MF2 | 2 | 7800 um2 | 0.485 mV |
| fold mirror MN1, MN2 | 2 | 540 um2 | 0.232 mV |
| total | | | 1.598 mV |

The gm cell alone gives 1.50 mV of it. The spec file asks for 1.6 mV rather than 1.7 mV, so that mean +- 3 sigma stays inside 6 mV while the 30-sample estimate reads up to 25% high. With two stacked devices in each fold source the table gave 1.68 mV at 3400 um2 a source.

| run | samples | mean | sigma | mean - 3 sigma | mean + 3 sigma | restarts |
|---|---|---|---|---|---|---|
| `signoff run signoff/ddcc.toml` | 30, fixed seeds | -0.19 mV | 1.76 mV | -5.48 mV | 5.10 mV | 0 |
| `signoff sim signoff/ddcc.toml offset --schematic --samples 100 --seed 1228 -j 2` | 100 | -0.06 mV | 1.59 mV | -4.83 mV | 4.70 mV | 0 |
| with R_D in res_xhigh_po: `signoff run` | 30, fixed seeds | -0.36 mV | 1.73 mV | -5.55 mV | 4.83 mV | 0 |
| with R_D in res_xhigh_po: `--seed 1225` | 100 | -0.25 mV | 1.73 mV | -5.44 mV | 4.94 mV | 0 |
| with R_D in res_xhigh_po: `--seed 1226` | 100 | 0.07 mV | 1.62 mV | -4.78 mV | 4.93 mV | 0 |

The row holds in every run, with 0.52 mV of margin in the worst run of the built block. The 100-sample run at seed 1228 took 65 s on this machine while other jobs shared it, and no sample needed a restart. The 30-sample sigma is 10% above the table, inside the spread of 30 samples, and the 100-sample sigma at seed 1228 is 1% under it. The input sinks of the gm cell are the largest term. Growing them would take a stacked sink in the gm cell's layout.

## Supply current

| IBIAS | predicted | tt | ss | ff |
|---|---|---|---|---|
| 1.0 times | 118.1 uA | 120.3 uA | 120.1 uA | 120.1 uA |
| 1.2 times | 141.8 uA | 144.9 uA | 143.2 uA | 144.8 uA |

The bench counts I(VDD) plus IBIAS, since IBIAS is fed from the same supply. The measured figures are from `signoff run signoff/ddcc.toml` in `make check`, like those of the next section.

## Gain error at the locked corners

The gain bench steps each Y alone by -0.3 to +0.3 V. It also steps Y1 and Y2 by 0.1 V toward VREF about case 1 of the review (Y1 = 1.4 V, Y2 = Y3 = 0.8 V) and about its mirror. Y3 takes no step about those points, since X then sits on the edge of its window and any step of Y3 inside the input window takes X past VREF +- 0.3 V. The deck prints X and the inputs in mV from VREF, and `benches/gain.py` checks every printed input against the plan before it takes the errors.

| row | tt | ss | ff |
|---|---|---|---|
| gain_error_y1 | 0.005% | 0.015% | 0.009% |
| gain_error_y2 | 0.35% | 0.59% | 0.19% |
| gain_error_y3 | 0.002% | 0.009% | 0.002% |

Y2 has the largest error at every corner, at its steps about case 1 and its mirror. With R_D in res_xhigh_po it read 0.32%, 0.52% and 0.17%. On the gm cell alone, with the loop closed by a behavioural gain, the step of Y2 about case 1 already gives 0.80% at tt and 0.88% at ss, both at 1.2 IBIAS (`benches/study/gm_case1_y2.sp`), so the cell's own operating point in case 1 sets most of it (`doc/studies/gm_cell.md`). Mismatch of R_D adds 0.22% one sigma on silicon, which these rows do not see.

## X and Z at the locked corners

The xres, zres and tracking benches force I(X) with a current source, so the loop holds X, and Z is held by a source. These figures are from `signoff run signoff/ddcc.toml` on the committed schematic, without mismatch.

| figure | tt | ss | ff |
|---|---|---|---|
| X resistance at I(X) = -20 / 0 / +20 uA, largest from 10 Hz to 100 kHz | 53.1 / 31.9 / 24.4 ohm | 102.1 / 57.1 / 42.3 ohm | 35.4 / 21.2 / 16.1 ohm |
| Z resistance, smallest of nine points | 401 Mohm | 13.1 Mohm | 608 Mohm |
| tracking error, worst of 30 points | 0.73% | 2.22% | 0.70% |
| Z current at I(X) = 0, X at VREF / VREF - 0.3 V / VREF + 0.3 V | 6.7 / 7.2 / 6.6 nA | 10.9 / 16.0 / 22.2 nA | 6.6 / 7.0 / 6.4 nA |

- The X resistance is largest at 100 kHz and at I(X) = -20 uA in every run, where MXN keeps 20 uA. It misses 50 ohm at tt and ss. The loop's unity-gain frequency (next section) is about a sixth of the plan's, and the X resistance follows it.
- The smallest Z resistance at ss is at I(X) = +20 uA with Z at VREF + 0.15 V. Every point at tt and ff is above 400 Mohm.
- The tracking error is largest at I(X) = +-1 uA, where the quiescent Z current counts against 1 uA. At ss with X at VREF + 0.3 V, MXP and its cascode have 0.22 V, and 22.2 nA flows into Z (second review, case 2). The row misses there by 0.22%.
- X moves by at most 0.21 mV across the forced currents, at ss, and MXN and MZN step by 20.0 uA between the points at every corner. `tests/test_benches.py` checks both at tt.

The zres bench takes rz from two operating points 20 mV apart, so each change of I(Z) is a few tens of pA on 20 to 60 uA. The deck subtracts the currents from the two points' plots, since a control variable keeps only six digits. At tt, I(X) = 0 and Z at VREF the step gives 1104 Mohm, and a small-signal run at 1 Hz agrees within 5% (`test_zres_step_agrees_with_a_small_signal_run`).

## The loop at the locked corners

| figure | tt | ss | ff |
|---|---|---|---|
| phase margin into 1 pF at I(X) = -20 / 0 / +20 uA | 46.9 / 48.9 / 49.6 degrees | 45.3 / 47.4 / 48.2 degrees | 40.8 / 43.0 / 43.7 degrees |
| loop unity-gain frequency at I(X) = 0 | 2.71 MHz | 1.89 MHz | 3.29 MHz |
| bandwidth from Y1 / Y2 / Y3 into 1 pF | 5.22 / 4.79 / 5.22 MHz | 3.58 / 3.30 / 3.57 MHz | 6.18 / 5.83 / 6.17 MHz |
| THD, 0.4 Vpp at 10 kHz on Y1 | 0.0018% | 0.0032% | 0.0012% |

The stability bench cuts the loop at the gate of M4 in a copy of the netlist that signoff hands it and puts the test source there, as `dogmid predict` does. Its phase margin at I(X) = 0 agrees with `dogmid predict` within 0.3 degrees at both corners. `test_loop_predictions_agree_with_the_benches` holds `dogmid size`'s unity-gain frequency, phase margin and both X resistance points at tt and ss to 30% of the stability and xres benches. The phase margin misses the plan's 60 degrees at every corner, and the bandwidth misses the 5 MHz stretch row at tt and ss.

The thd bench lets four periods settle and transforms the next five, kept as 8192 samples, so that each harmonic falls in its own bin without a window. With two periods of settling the transform read 0.019% at tt, since X still moved by about 30 uV between 300 us and 400 us. In `signoff run` ngspice's own fourier of the last period, printed in the same log, gives 0.00177%, 0.00318% and 0.00115% at tt, ss and ff against the transform's 0.00179%, 0.00322% and 0.00115%. `tests/test_benches.py` holds the two within 20% at tt.

## Faults

`signoff/ddcc.toml` plants the specification's first two faults, each a patch of `cells/ddcc.spice` in `tests/faults/`. We ran each bench on a clean and on a patched copy of the project at the three locked corners, as

    signoff sim signoff/ddcc.toml xres --schematic --corner CORNER
    signoff sim signoff/ddcc.toml zres tracking --schematic --corner CORNER

| fault | row | tt clean / faulted | ss clean / faulted | ff clean / faulted |
|---|---|---|---|---|
| halve_x_follower: 8 of the 16 fingers of MXP removed | x_resistance | 53.1 / 4688 ohm | 102.1 / 19979 ohm | 35.4 / 2185 ohm |
| starve_z_rgc: the gates of MZL at VDD | z_resistance | 401 / 333 Mohm | 13.1 / 11.0 Mohm | 608 / 744 Mohm |
| starve_z_rgc_tracking: the same patch | iz_ix_error | 0.73% / 4148% | 2.22% / 1404% | 0.70% / 4134% |

- Halving MXP halves I_Q, so at I(X) = -20 uA MXN carries 0.25 uA at tt and the loop loses X. The row fails at every corner with the fault, but it also fails at tt and ss without it, so signoff's faults check cannot count the catch until the loop meets 50 ohm.
- With the amplifier's bias cut, ZG falls to 0.36 V at tt, MZC turns off and Z sources the whole of MZP's current, 40.5 uA. The PMOS cascode alone then holds Z above 5 Mohm, so z_resistance passes with the fault, as review R8 foresaw. The case stays a listed miss, and the cascode was not weakened to catch it.
- The tracking entry fails with the fault at every corner, but the clean row fails at ss, so signoff cannot count this catch either.

## Crossings

Each crossing ran once on the committed schematic, outside CI, from a copy of the project, as

    signoff sim signoff/ddcc.toml gain supply --schematic --corner ss --at temp=-40 -j 2
    signoff sim signoff/ddcc.toml gain supply --schematic --corner ff --at temp=125 --at vdd=1.62 -j 2
    signoff sim signoff/ddcc.toml gain --schematic --corner CORNER --at ibias_scale=0.8,1.2 -j 2
    signoff sim signoff/ddcc.toml supply --schematic --corner CORNER --at ibias_scale=0.8 -j 2

| crossing | Y1 | Y2 | Y3 | supply at 1.0 and 1.2 times | restarts of the gain run |
|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 0.006% | 1.10% | 0.004% | 115.1 and 135.8 uA | 0 |
| ff, 125 C, 1.62 V | 0.025% | 0.32% | 0.005% | 120.3 and 144.0 uA | 0 |
| tt, 0.8 IBIAS | 0.009% | 0.05% | 0.002% | 95.8 uA | 0 |
| tt, 1.2 IBIAS | 0.005% | 0.79% | 0.003% | | 0 |
| ss, 0.8 IBIAS | 0.011% | 0.24% | 0.003% | 96.2 uA | 0 |
| ss, 1.2 IBIAS | 0.025% | 1.04% | 0.019% | | 0 |
| ff, 0.8 IBIAS | 0.023% | 0.34% | 0.002% | 95.6 uA | 0 |
| ff, 1.2 IBIAS | 0.006% | 0.62% | 0.003% | | 0 |

The supply deck measures at its IBIAS and 1.2 times that, so the 0.8 rows give the 0.8 figure in the table. The 1.2 times figure of the locked corners stands in the previous section.

- At ss, -40 C and 1.62 V, Y2 misses by 0.10%. The worst steps are those of Y2 about case 1 and about its mirror, where one device of the quad leaves an input of 0.8 V. This is the corner that case 4 of the review names, where 0.21 V is left under the input sinks at an input of 0.8 V. With R_D in res_xhigh_po it missed by 0.19%.
- At ss and 1.2 times IBIAS, Y2 misses by 0.04% at the same steps. With R_D in res_xhigh_po it read 0.95%. R_D there is 6% above its value at 27 C, and on the gm cell alone the error grows with R_D by about 0.015% a percent (`doc/studies/gm_cell.md`). Both misses stand on `signoff/pending`.
- The two points that earlier runs of this note read as 799% (tt, 0.8 IBIAS, Y1 = 1.0 V) and 359% (ff, 125 C, 1.62 V, Y2 = 1.3 V) were states of the solver, not of the circuit. With the operating points of the next section they read as the rows above.

### Crossings of the X and Z benches

The xres, zres and tracking benches ran once at each crossing on the committed schematic, outside CI, from a copy of the project, as

    signoff sim signoff/ddcc.toml xres zres tracking --schematic --corner ss --at temp=-40 -j 3
    signoff sim signoff/ddcc.toml xres zres tracking --schematic --corner ff --at temp=125 --at vdd=1.62 -j 3
    signoff sim signoff/ddcc.toml xres zres tracking --schematic --corner CORNER --at ibias_scale=0.8,1.2 -j 3

| crossing | X resistance at I(X) = -20 / 0 / +20 uA | smallest Z resistance | worst tracking error | Z current at I(X) = 0, X at VREF / VREF - 0.3 V / VREF + 0.3 V |
|---|---|---|---|---|
| ss, -40 C, 1.62 V | 60.4 / 35.9 / 27.4 ohm | 12.7 Mohm | 5.12% | 30.6 / 50.5 / 22.0 nA |
| ff, 125 C, 1.62 V | 71.6 / 38.2 / 27.6 ohm | 23.2 Mohm | 2.25% | 9.6 / 10.3 / 22.4 nA |
| tt, 0.8 IBIAS | 82.8 / 38.6 / 27.7 ohm | 648 Mohm | 0.61% | 5.8 / 6.1 / 5.7 nA |
| tt, 1.2 IBIAS | 40.9 / 27.9 / 22.3 ohm | 204 Mohm | 0.92% | 8.0 / 9.1 / 7.9 nA |
| ss, 0.8 IBIAS | 153.5 / 65.3 / 45.5 ohm | 57 Mohm | 1.51% | 7.0 / 8.2 / 15.1 nA |
| ss, 1.2 IBIAS | 79.3 / 51.7 / 40.4 ohm | 1.98 Mohm | 3.55% | 22.2 / 34.9 / 31.4 nA |
| ff, 0.8 IBIAS | 55.8 / 25.7 / 18.3 ohm | 758 Mohm | 0.62% | 5.9 / 6.2 / 5.8 nA |
| ff, 1.2 IBIAS | 26.6 / 18.2 / 14.5 ohm | 486 Mohm | 0.78% | 7.2 / 7.8 / 7.0 nA |

No run restarted. Every miss stands on `signoff/pending`.

- The X resistance misses 50 ohm at six of the eight crossings, always at I(X) = -20 uA. At 0.8 IBIAS I_Q falls to 32 uA, so MXN keeps 12.5 uA there, and at ss it reaches 153.5 ohm.
- At ss, -40 C and 1.62 V, 30.6 nA flows into Z with X at VREF and 50.5 nA with X at VREF - 0.3 V, so tracking reads 5.12% at +-1 uA (third review, T3). At ff, 125 C and 1.62 V the Z current reaches 22.4 nA with X at VREF + 0.3 V, and tracking reads 2.25%. At ss with 1.2 IBIAS it passes 20 nA at every level of X, and tracking reads 3.55%.
- At ss with 1.2 IBIAS the Z resistance falls to 1.98 Mohm with Z at VREF + 0.15 V, and to about 2 Mohm at all three forced currents there. The NMOS half changes with I(X) and the PMOS half does not, so the fall points to MZP and its cascode, which carry 49 uA in the 0.37 V that the plan leaves them at 1.62 V (review R2). Every other point of that run is above 17 Mohm.

## Operating points

Every bench of the block finds each point in the same way, through `benches/operating_point.ctl`.

- Each deck includes `benches/ddcc_state.inc`, which `dogmid state ddcc` writes from a power-up run of the schematic at tt, 27 C and 1.8 V. It holds a nodeset on every node of the block, the inner nodes of the R_D strings included, at its value at the end of that run.
- ngspice's `op` starts from those nodesets. Its own transient fallback is turned off.
- The script then checks every node of the block against VSS - 0.1 V and VDD + 0.1 V. A point that fails restarts: the supply and IBIAS ramp from zero in 10 us, a 500 us transient runs from all nodes at zero, the nodesets take the values at its end, and `op` runs again.
- A point that fails the check again voids its run. The gain deck prints it as void and `benches/gain.py` then fails, and the offset and supply decks print no figure, so signoff fails the row.
- Each deck prints `restarts`, the number of restarts of the run.

The false states that earlier runs kept were the model's, not the circuit's. The kit writes the res_xhigh_po body as rbody (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)) with bp2 = -0.1228, so a 22.8 um segment's resistance turns negative once it carries about 150 V. Once Newton's iterations reach such a voltage, the negative segments hold the state up, and ngspice's transient operating point started from there kept it too. One offset sample of the third review (seed 12250069) sat with R_A's inner nodes at 4.7e8 V. The junction areas that every finger now carries are right, but they were not the cause. R_D is now drawn in res_high_po, a plain resistor, and the old offset bench at that seed keeps every node of the new block inside the rails, the highest at 1.75 V. No run of this note needed a restart.

`tests/test_operating_point.py` rebuilds that state on the block as it stood with res_xhigh_po, kept in `tests/cases/operating_point/xhigh/`, with the offset deck as it stood before, plants its node values as the nodesets, and checks that the bench restarts once and reads the same offset, -1.00 mV, as the bench with its committed nodesets, which needs no restart. It also plants a node held outside the rails and checks that the run gives no figure.

Two options stay in each deck. With the nodesets so near the answer, ngspice's default reltol of 1e-3 stopped Newton up to 0.3 mV short of it, which read as 0.27% of gain error on Y1, so the decks solve to 1e-6. And a shunt of 1 Tohm on every node kept Newton's first steps away from the voltages where the same xhigh_po expression overflows. Without it one point of the gain run at ss and 0.8 IBIAS printed ngspice's overflow error, which voids the run, although the point then converged. We keep the shunt, which draws under 2 pA from any node, because the test above still runs the benches on the block with res_xhigh_po.

The decks added for X and Z keep the shunt for a reason of their own. The starve_z_rgc fault cuts MZL off, which leaves the amplifier's drain ZG with no DC path, and without the shunt the zres and tracking benches on the patched copy found no operating point at tt. A run that fails so would be a crash, not a catch.

signoff starts ngspice with `ng_nomodcheck`. Without it, ngspice's model check stops every run at ss, because the pfet bin of MBC (1 um by 20 um) has Pclm = -0.0088 there. MBC is the diode that sets VCP. We have not measured what the negative Pclm does to VCP at ss. `tests/bench_run.py` starts ngspice with the same lines as signoff.

## What the sizing costs

The gate area of the block is 25408 um2 before layout, against the 20000 um2 stretch area of the whole block. The two fold sources take 15600 um2 of it for the offset, the gm cell 3520 um2 and the X and Z cascodes 1920 um2. The Miller capacitor is 218 fF, drawn as a square of 10.3 um.
