# Study of the DDCC+ schematic

`dogmid size ddcc --spec specs/ddcc.toml` sizes the whole block from the gm/ID tables and writes its schematic, `cells/ddcc.spice` once `make views` has copied it. This note gives the design as sized, how its predictions compare with ngspice, the offset budget, every bench of `signoff/ddcc.toml` at the locked corners and at the crossings, the planted faults, and how the benches find their operating points.

## The design

The loop is the second design of `doc/studies/x_follower_loop.md`, which gives the reasons for each choice and the fifth review of it. The block keeps the gm cell `ddcc_gm` with R_D in res_high_po_0p69 at 164 kohm, and its quad and sinks sized for the offset at the cold crossings (`doc/studies/gm_cell.md`). Around it the sizing adds four parts.

| part | devices | what they do |
|---|---|---|
| fold | MF1, MF2 PMOS sources, MC1, MC2 PMOS cascodes, MN1 to MN4 low-voltage NMOS cascode mirror | P and N each carry 12.5 uA from VDD. The input pairs take 10 uA of it and 2.5 uA folds down. The mirror's diode side is on N and its output on P, which is node O |
| X follower | MXN with its regulated cascode MXC, amplifier MXA and load MXL, and MXP with its long-L cascode MXPC | class A, 40 uA. O drives MXN. The compensation capacitor CC (cap_mim_m3_1) runs from X through the damping resistor RC into OS, the source of MN4, and CM joins O and X |
| Z copies | MZN, MZC, MZA, MZL, MZP, MZPC, and MZD, MZE | copies of the X stack. MZD and MZE are MZPC's finger at its current density, draw 0.625 uA each from ZP and XP and drive MZPC's gate, so that ZP follows XP (review case S2) |
| bias tree | MSIN diode at IBIAS, sinks MSBP to MSZE, PMOS diodes MBP under its cascode MBPC, MBC, MBX, MBXC, and MBN with its feed MBNP under MBNPC | every bias current is a whole number of 0.625 uA sink fingers, each a finger of the input sinks' own 10/20 um |

The loop closes through M4. A rise of X steers pair B's current into N, which starves the mirror's diode side, so the mirror sinks less from O, O rises, MXN pulls harder and X falls.

### How the sizes follow from the choices

- The fold sources' gate sits 0.1 V above VSS at ss, -40 C and 1.62 V (review case 4), where the sink under their bias diode still keeps its current. That fixes their current per width. At tt this gives gm/ID = 4.56.
- A source's current mismatch falls with its length, not its gm/ID, once it is in strong inversion. The models stop at 20 um, so the sizing stacks 16 um devices for the fold sources and 20 um devices for the mirror, and searches stack counts for the least gate area whose contributor table meets `offset_sigma` at tt and at ff devices with high passives and -40 C. It chose three for MF1 and MF2 and four for MN1 and MN2.
- The cascode bias MBC puts VCP a source VSD of 0.45 V plus the cascode's VSG below VDD at tt. At ss and -40 C it would need more than the supply, so VCP sits near VSS there and P near 1.26 V.
- MF1 and MF2 are twenty copies each of the finger of their diode MBP, and MBP sits under a cascode MBPC of MC1's finger with its gate on VCP, so that it sees the sources' drain voltage. MBNP, which feeds the VCN diode, sits under MBNPC in the same way. The sources sit near the edge of saturation, where the tables read their current about 7% high, and the branch takes that error five times over. With MBP as a plain diode of 2.5 um fingers the branch came out at 1.96 uA of its 2.5 uA in `dogmid predict`, and 2.35 uA as now.
- The other diodes are drawn from their copy's width, corrected by the table for the copy's lower drain voltage. Copies of a diode use the diode's own finger, more of them or a longer stack. In `dogmid predict` on an earlier sizing, a 2.5 um diode set its 5 um copies 23% low, and a 2.5 um copy of a 4.5 um diode ran 27% high.
- Every finger is a whole number of half microns up to 5 um. At 3.43 um and 20 um length the pfet bin fails ngspice's parameter check at ss.
- Each finger carries drain and source areas of 0.29 um of diffusion. Without junction areas nothing clamps a node outside the rails, and the operating point of the block often landed on states with nodes a volt beyond VDD or VSS.

## Predictions against ngspice

`dogmid predict` runs the sized netlist at tt and at ss, each with its locked supply, temperature and passives. It lists every device's current and gm at tt, and at both corners the loop's unity-gain frequency and phase margin into 1 pF and the X resistance at 100 kHz with I(X) forced to -20 and +20 uA, beside their predictions. A voltage source between X and the gate of M4 breaks the loop for its gain and keeps its DC point. `tests/test_predict.py` runs the same comparison. It holds currents to 25%, gm to 30% and every loop figure to 30%.

| figure | predicted | ngspice | ratio |
|---|---|---|---|
| MF1 current | 12.5 uA | 12.3 uA | 1.014 |
| MF1 gm (stack of three) | 55.7 uS | 55.5 uS | 1.005 |
| fold branch, MN1 current | 2.5 uA | 2.35 uA | 1.063 |
| MXN gm | 588 uS | 584 uS | 1.008 |
| unity-gain frequency at tt | 4.39 MHz | 3.68 MHz | 1.19 |
| unity-gain frequency at ss | 3.25 MHz | 2.94 MHz | 1.11 |
| phase margin at tt | 86.7 degrees | 75.2 degrees | 1.15 |
| phase margin at ss | 93.9 degrees | 79.4 degrees | 1.18 |
| X resistance at tt, I(X) = -20 / +20 uA | 11.5 / 5.36 ohm | 13.1 / 6.17 ohm | 1.14 / 1.15 |
| X resistance at ss, I(X) = -20 / +20 uA | 19.4 / 8.87 ohm | 22.8 / 10.5 ohm | 1.17 / 1.19 |

These are from `dogmid predict` on the block as sized now. The network now has seven nodes: P, N, the mirror gate DN, OS, O, X and the joint of Cc and R_C, with Cm between O and X and MN4 between O and OS. Every loop figure holds the 30% tolerance, but the X resistance sits close to it and is low at both corners. With Cc on OS the X resistance is omega (C_O + Cm) / (G gm_XN), and the network's C_O holds only the gate capacitances of the tables, not the drain junctions of MC1 and MN4 on O, so it reads C_O low. The loop's speed and margin err the same way, as before.

At ss, 125 C, R_D is 6% above its value at 27 C, since ngspice applies res_high_po's coefficients, and the network takes the same factor from the kit's card. With R_D in res_xhigh_po, which ngspice held flat, the X resistance at ss and -20 uA was 99.1 ohm and the phase margins 46.8 and 45.5 degrees.

With the first loop design the network had five nodes (P, N, the mirror gate DN, O and X), with every device's values read from the gm/ID tables at the corner, as now. A still earlier model took the loop's transconductance as a Miller integrator's with the pole split alone, and gave 87 degrees of phase margin at ss against 45 degrees. Three effects it left out set that loop, and the network keeps all three.

- The fold sources were three 20 um devices in series whose drain end sat near the edge of saturation, 0.26 V across with a saturation voltage of 0.22 V at tt. There its gate-drain capacitance is about 1.3 pF on each of P and N, which puts a pole near 4 MHz, next to the unity-gain frequency. The model finds the stack's levels from the tables and the drain voltage that VCP and the cascode's VSG leave at the corner.
- The mirror's stacks carry DN's signal through their gate capacitance to their inner nodes. Above about 1 MHz that current rivals their gm, so the slow path of the loop turns away from the fast one. The model solves each stack level by level, with its gate capacitances to its own drain and source.
- At 100 kHz the mirror path still carries much of its share, so the X resistance takes the whole loop transconductance there, not half.

With the first loop design the remaining errors had the same sign: the model was about 20% fast and about 10 degrees optimistic. Its bias voltages come from tables of 5 um fingers, while the cascode bias devices are 0.5 to 3 um wide. At tt it put P 36 mV lower than ngspice did, and the fold sources' gate-drain capacitance falls steeply there. With ngspice's own drain voltage for the fold sources, the model gave 48.8 degrees at tt.

## Offset

The contributor table refers every source to X. A quad device's threshold error goes straight to X. A current source's error goes through the gm cell's slope, so an input sink's share is its relative mismatch times I_B R_D / 2 and a fold source's its relative mismatch times 12.5 uA over the slope. Threshold mismatch is 3.356 mV um for nfet_01v8, with the card's size factor, and 5.856 mV um for pfet_01v8. `dogmid size` holds the table at tt and at ff devices with high passives and -40 C, where R_D is 12% higher (385.2 ohm a square, `benches/study/res_temp.sp` with `corner_ff_highpass.sp`) and the sinks run at a higher gm/ID, and sizes the fold's stacks for the worse of the two.

| contributor | devices | gate area each | one sigma at X, tt | ff devices, high passives, -40 C |
|---|---|---|---|---|
| input quad M1 to M4 | 4 | 160 um2 | 0.539 mV | 0.539 mV |
| input sinks MB1 to MB4 | 4 | 1600 um2 | 1.101 mV | 1.461 mV |
| fold sources MF1, MF2 | 2 | 4800 um2 | 0.606 mV | 0.767 mV |
| fold mirror MN1, MN2 | 2 | 960 um2 | 0.176 mV | 0.244 mV |
| total | | | 1.378 mV | 1.753 mV |

The spec file asks for 1.76 mV, which leaves 0.72 mV at 3 sigma for the mean and for a table that reads low. The sinks hold 70% of the variance at the crossing, and the models stop at 20 um, so only their width could grow. A wider quad at the same length lowers VGS and leaves M4 too little VDS at the top of the window, so the quad took a longer gate at half its W/L.

`benches/study/offset_sensitivity.py` runs the offset deck without mismatch and with a 1 mV source in series with the gates of every finger of one device, and prints the change of V(X). Its sigma takes those slopes with the kit's threshold mismatch without the card's size factor.

| corner | input sink MB1 | quad device M1 | fold source MF1 | fold mirror MN1 | sigma at X |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 6.66 | 1.00 | 4.99 | -1.06 | 1.38 mV |
| ss, -40 C, 1.62 V | 8.37 | 1.00 | 5.81 | -1.25 | 1.67 mV |
| ff, -40 C, 1.98 V, high passives | 8.70 | 1.00 | 6.21 | -1.46 | 1.74 mV |

A sink of 10/20 um runs at a higher gm/ID than one of 5/20 um, so its slope rises, but its threshold sigma falls by the square root of two. The quad's slope stays 1. On the first sizing, with sinks of 5/20 um and a quad of 5/1 um, the same script gives 5.29, 1.00, 5.16 and -1.07 at tt and a sigma of 1.94 mV at the ff crossing.

| run | samples | mean | sigma | mean - 3 sigma | mean + 3 sigma | restarts |
|---|---|---|---|---|---|---|
| `signoff sim signoff/ddcc.toml offset --schematic`, tt | 30, fixed seeds | 0.02 mV | 1.56 mV | -4.66 mV | 4.71 mV | 0 |
| `signoff sim signoff/ddcc_crossings.toml offset --schematic`, ff devices, high passives, -40 C | 200, fixed seeds | -0.16 mV | 1.81 mV | -5.59 mV | 5.27 mV | 0 |
| the same, ss, -40 C, 1.62 V | 200, fixed seeds | -0.09 mV | 1.70 mV | -5.20 mV | 5.02 mV | 0 |
| the same with the extracted gm cell, ff devices, high passives | 200, fixed seeds | -0.19 mV | 1.87 mV | -5.80 mV | 5.42 mV | 0 |
| the same with the extracted gm cell, ss, -40 C, 1.62 V | 200, fixed seeds | -0.06 mV | 1.77 mV | -5.36 mV | 5.25 mV | 0 |
| `--samples 1000 --corner ff_highpass` | 1000, fixed seeds | -0.06 mV | 1.79 mV | -5.42 mV | 5.30 mV | 0 |

Every offset row holds. The 1000-sample sigma is 2% above the table's 1.753 mV, and the 200-sample runs sit between 1.70 and 1.87 mV, inside the spread of a 200-sample sigma, about 5%. The extracted devices are numbered otherwise, so each sample of that copy draws its mismatch in another order. At the crossings the margin is thin: 0.41 mV on the schematic's 200 samples, 0.58 mV on 1000, and 0.20 mV with the extracted gm cell.

## Supply current

| IBIAS | predicted | tt | ss | ff |
|---|---|---|---|---|
| 1.0 times | 118.1 uA | 120.0 uA | 120.5 uA | 119.9 uA |
| 1.2 times | 141.8 uA | 144.3 uA | 144.4 uA | 144.2 uA |

The bench counts I(VDD) plus IBIAS, since IBIAS is fed from the same supply. The measured figures are from `signoff sim signoff/ddcc.toml gain supply xres zres tracking bw thd stability ring offset --schematic` on the block as sized now, like those of the next three sections.

## Gain error at the locked corners

The gain error is the change of X over a step of the input between two points inside the window, a large-signal gain. The small-signal gain at one bias point near the window's ends, from Y2 in particular, is further from unity and is not held to 1%.

The gain bench steps each Y alone by -0.3 to +0.3 V. It also steps Y1 and Y2 by 0.1 V toward VREF about case 1 of the review (Y1 = 1.4 V, Y2 = Y3 = 0.8 V) and about its mirror. Y3 takes no step about those points, since X then sits on the edge of its window and any step of Y3 inside the input window takes X past VREF +- 0.3 V. The deck prints X and the inputs in mV from VREF, and `benches/gain.py` checks every printed input against the plan before it takes the errors.

| row | tt | ss | ff |
|---|---|---|---|
| gain_error_y1 | 0.008% | 0.012% | 0.011% |
| gain_error_y2 | 0.074% | 0.50% | 0.070% |
| gain_error_y3 | 0.0066% | 0.0099% | 0.0063% |

Y2 has the largest error at every corner, at its steps about case 1 and its mirror, where M4 nears the edge of saturation with X high. Mismatch of R_D adds 0.22% one sigma on silicon, which these rows do not see.

## X and Z at the locked corners

The xres, zres and tracking benches force I(X) with a current source, so the loop holds X, and Z is held by a source.

| figure | tt | ss | ff |
|---|---|---|---|
| X resistance at I(X) = -20 / 0 / +20 uA, largest from 10 Hz to 100 kHz | 13.1 / 7.97 / 6.17 ohm | 22.7 / 13.5 / 10.4 ohm | 8.78 / 5.33 / 4.10 ohm |
| Z resistance, smallest of nine points | 555 Mohm | 19.2 Mohm | 560 Mohm |
| tracking error, worst of 30 points | 0.045% | 0.15% | 0.050% |
| Z current at I(X) = 0, X at VREF / VREF - 0.3 V / VREF + 0.3 V | 0.09 / 0.44 / -0.13 nA | 0.70 / 1.14 / -1.45 nA | -0.25 / 0.12 / -0.50 nA |

- The X resistance is largest at 100 kHz and at I(X) = -20 uA in every run, where MXN keeps 20 uA. It meets the plan's 25 ohm at every locked corner. With Cc on OS the loop band sees only the capacitance on O, the output gates and Cm, and not Cc.
- The smallest Z resistance at ss is at I(X) = +20 uA with Z at VREF + 0.15 V. Every point at tt and ff is above 500 Mohm.
- The tracking error is largest at I(X) = +-1 uA, where the quiescent Z current counts against 1 uA. That current stays under 1.5 nA at every corner and level of X, since the S2 followers now balance at ZP = XP and the RGC amplifiers keep their loads in saturation.
- X moves by at most 0.21 mV across the forced currents, at ss, and MXN and MZN step by 20.0 uA between the points at every corner. `tests/test_benches.py` checks both at tt.

The zres bench takes rz from two operating points 20 mV apart, so each change of I(Z) is a few tens of pA on 20 to 60 uA. The deck subtracts the currents from the two points' plots, since a control variable keeps only six digits. At tt, I(X) = 0 and Z at VREF the step gives 1104 Mohm, and a small-signal run at 1 Hz agrees within 5% (`test_zres_step_agrees_with_a_small_signal_run`).

## The loop at the locked corners

| figure | tt | ss | ff |
|---|---|---|---|
| phase margin into 1 pF at I(X) = -20 / 0 / +20 uA | 74.4 / 75.2 / 75.4 degrees | 78.5 / 79.3 / 79.6 degrees | 69.3 / 70.3 / 70.6 degrees |
| loop unity-gain frequency at I(X) = 0 | 3.68 MHz | 2.93 MHz | 4.63 MHz |
| bandwidth from Y1 / Y2 / Y3 into 1 pF | 8.56 / 5.04 / 8.51 MHz | 10.4 / 3.72 / 10.1 MHz | 9.98 / 7.02 / 9.94 MHz |
| rise of the response above its low-frequency level, Y1 / Y2 / Y3 | 1.16 / 0.49 / 1.16 dB | 2.29 / 0.47 / 2.18 dB | 1.45 / 0.56 / 1.45 dB |
| ringing of X unloaded after the kick | 0.0062 uV | 0.029 uV | 0.0015 uV |
| THD, 0.4 Vpp at 10 kHz on Y1 | 0.0034% | 0.0047% | 0.0025% |

Cc is 155 fF. The first loop design gave 46.9, 45.3 and 40.8 degrees at I(X) = -20 uA.

The stability bench cuts the loop at the gate of M4 in a copy of the netlist that signoff hands it and puts the test source there, as `dogmid predict` does. `test_loop_predictions_agree_with_the_benches` holds `dogmid size`'s unity-gain frequency, phase margin and both X resistance points at tt and ss to 30% of the stability and xres benches. The phase margin meets the plan's 60 degrees at every locked corner, with 9.3 degrees to spare at ff, and the bandwidth misses the 5 MHz stretch row at ss, from Y2.

The thd bench lets four periods settle and transforms the next five, kept as 8192 samples, so that each harmonic falls in its own bin without a window. With two periods of settling the transform read 0.019% at tt, since X still moved by about 30 uV between 300 us and 400 us. `tests/test_benches.py` holds the transform and ngspice's own fourier of the last period, printed in the same log, within 20% at tt.

## The benches on the extracted gm cell

Once the block is laid out, signoff runs every bench on the netlist that it extracts. We ran every bench of `signoff/ddcc.toml` at the three locked corners on two copies of this tree, one as committed and one whose `cells/ddcc_gm.spice` is the gm cell that `signoff extract signoff/ddcc.toml ddcc_gm` writes from `build/gds/ddcc_gm.gds`. That netlist holds 130 renumbered devices, the end dummies and 34 resistor segments among them, with the joints of R_D's segments named by their position, and 182 wiring capacitors. Each copy ran

    signoff sim signoff/ddcc.toml gain supply xres zres tracking bw thd stability ring offset --schematic

| figure | tt schematic / extracted gm | ss schematic / extracted gm | ff schematic / extracted gm |
|---|---|---|---|
| gain error Y1 / Y2 / Y3, worst | 0.008 / 0.074 / 0.0066% and 0.008 / 0.074 / 0.0065% | 0.012 / 0.498 / 0.0099% and 0.013 / 0.497 / 0.0100% | 0.011 / 0.070 / 0.0063% and 0.012 / 0.070 / 0.0062% |
| supply at IBIAS and 1.2 IBIAS | 119.97 / 144.26 uA, both | 120.52 / 144.43 uA, both | 119.88 / 144.22 uA, both |
| X resistance, largest | 13.114 / 13.086 ohm | 22.729 / 22.680 ohm | 8.781 / 8.767 ohm |
| Z resistance, smallest | 555.03 / 554.96 Mohm | 19.180 / 19.180 Mohm | 559.53 / 559.66 Mohm |
| tracking error, worst | 0.0450 / 0.0450% | 0.1462 / 0.1462% | 0.0503 / 0.0503% |
| Z current at I(X) = 0, range | -0.131 to 0.440 nA, both | -1.45 to 1.14 nA, both | -0.498 to 0.121 nA, both |
| distortion | 0.00340 / 0.00328% | 0.00465 / 0.00453% | 0.00254 / 0.00245% |
| phase margin, least | 74.4 / 88.9 deg | 78.5 / 90.2 deg | 69.3 / 87.1 deg |
| unity-gain frequency at that point | 3.69 / 3.40 MHz | 2.94 / 2.73 MHz | 4.64 / 4.36 MHz |
| bandwidth, smallest and largest of the three inputs | 5.04 to 8.56 / 5.58 to 50.3 MHz | 3.72 to 10.4 / 3.96 to 42.0 MHz | 7.02 to 9.98 / 8.29 to 57.5 MHz |
| rise above the low-frequency gain, largest | 1.16 / 11.9 dB | 2.29 / 12.2 dB | 1.45 / 10.8 dB |
| ringing | 0.0062 / 0.0051 uV | 0.029 / 0.028 uV | 0.0015 / 0.0015 uV |
| restarts | 0 / 0 | 0 / 0 | 0 / 0 |

The offset row, 30 samples at tt, reads 4.71 mV (sigma 1.56 mV) on the schematic and 3.97 mV (sigma 1.32 mV) with the extracted gm cell. The extracted devices are numbered otherwise, so each sample draws its mismatch in another order and the two runs are different sets of samples.

- Every run found its points with no restart, and no run was void.
- The DC figures agree to the last digit or two that the benches print, since only the extracted junction areas differ. `tests/test_benches.py` runs every bench at tt on both netlists and holds the offset without mismatch and the supply to 0.01, the tracking errors to 1e-4 percentage points, the gain errors to 0.005, the Z resistance to 0.5% and the X resistance to 1%.
- The loop moves. The extracted gm cell holds 77 fF between S1 and S2 and 78 fF between S3 and S4, across R_D's 164 kohm, which by hand puts a zero near 13 MHz in each pair's Gm (fourth review, L5). It also holds 81 fF between S2 and S3, which couples the two pairs. Its phase lead raises the least phase margin by 12 to 18 degrees at every corner, and the unity-gain frequency falls by 6 to 8%.
- The same zero lifts the response from Y1 and Y3 well above the loop's crossing. They rise by 11 to 12 dB and stay above -3 dB to 42 to 58 MHz, and the response from Y2 rises by 5 to 6 dB. The coupling is about what the earlier sizing's extraction showed, 74 to 77 fF, where the rise was at most 3.9 dB. We have not found which change of the sizing makes the rise larger. The smaller fold sources, which load P and N less, are one candidate that no run has tested. The stretch row still misses at ss, from Y2.

The loop network of `dogmid size` and `dogmid predict` does not hold this capacitance yet. It comes with the top cell's layout, whose study measures the block after extraction, and the rise stands on `signoff/pending`.

## Faults

`signoff/ddcc.toml` plants the specification's first two faults and one of our own, each a patch of `cells/ddcc.spice` in `tests/faults/`, and the fault that unbalances the quad, below the table. The clean figures are from the runs of the sections above. The faulted ones are from the faults check of `signoff run signoff/ddcc.toml` on a copy of this tree, and for drop_output_miller from `signoff sim signoff/ddcc.toml ring --schematic` on a patched copy.

| fault | row | tt clean / faulted | ss clean / faulted | ff clean / faulted |
|---|---|---|---|---|
| halve_x_follower: 8 of the 16 fingers of MXP removed | x_resistance | 13.1 / 806 ohm | 22.7 / 6697 ohm | 8.78 / 470 ohm |
| starve_z_rgc: the gates of MZL at VDD | z_resistance | 555 / 2760 Mohm | 19.2 / 26.8 Mohm | 560 / 4626 Mohm |
| starve_z_rgc_tracking: the same patch | iz_ix_error | 0.045% / 4157% | 0.15% / 4192% | 0.050% / 4146% |
| drop_output_miller: CM left out | ringing | 0.0062 uV / 1.57 V | 0.029 uV / 1.32 V | 0.0015 uV / 1.75 V |

- Halving MXP halves I_Q, so at I(X) = -20 uA MXN runs out of current and the loop loses X. The row now passes clean at every corner, so signoff's faults check counts the catch.
- With the amplifier's bias cut, ZG falls, MZC turns off and Z sources the whole of MZP's current. The PMOS cascode and the S2 follower then hold Z above 5 Mohm, so z_resistance passes with the fault, as review R8 foresaw. The case stays a listed miss, and the cascode was not weakened to catch it. The tracking entry catches the same patch at every corner.
- Without CM the inner loop through Cc, OS, MN4, O and MXN oscillates with X unloaded (fifth review, F4). X then swings by 1.3 to 1.8 V peak to peak. `tests/test_benches.py` also runs the ring bench on the patched copy at tt and holds the ringing above 0.1 V there.

The specification's last circuit fault, unbalance_quad, narrows M1 by 10%, to 9 um a finger, in `specs/ddcc_gm.toml`, which both the schematic and the layout of the gm cell read. Its build is `make build views`, so that the faulted `cells/ddcc_gm.spice` is the one that signoff simulates, and the entry names the offset row's schematic item, since the row's layout item fails with or without a fault until the top cell is drawn. The faulted build changes M1's 8 fingers in `cells/ddcc_gm.spice`. `dogmid size` reads the quad's first device, M1, for the gm cell's slope, so its record and `cells/ddcc.spice` may move a little, and `make views` writes nodesets a few mV off.

| run at tt, 30 samples | mean | sigma | mean - 3 sigma / mean + 3 sigma | offset row |
|---|---|---|---|---|
| clean copy | 0.023 mV | 1.563 mV | -4.665 / 4.712 mV | met |
| copy with unbalance_quad | -4.626 mV | 1.652 mV | -9.582 / 0.331 mV | missed |

The mean moves by 4.65 mV. By hand, M1 in weak inversion at 9/10 of the others' width needs n Ut ln(10/9), about 3.8 mV with n = 1.4, more VGS for the same current. Both runs were `signoff sim signoff/ddcc.toml offset --schematic --corner tt`, and the faults check of `signoff run signoff/ddcc.toml` on a copy of this tree reported the catch at -9.582 mV.

## Crossings

Each crossing ran once on the schematic of the block as sized now, outside CI, from a copy of the project, as

    signoff sim signoff/ddcc.toml xres zres tracking stability bw ring gain supply --schematic --corner ss --at temp=-40 -j 8
    signoff sim signoff/ddcc.toml xres zres tracking stability bw ring gain supply --schematic --corner ff --at temp=125 --at vdd=1.62 -j 8
    signoff sim signoff/ddcc.toml xres zres tracking stability bw ring gain supply --schematic --corner tt,ss,ff --at ibias_scale=0.8 -j 8
    signoff sim signoff/ddcc.toml xres zres tracking stability bw ring gain supply --schematic --corner tt,ss,ff --at ibias_scale=1.2 -j 8

signoff cannot set the passives with `--at`, so for ss devices with low passives and ff devices with high passives the copy's `signoff/ddcc.limits.toml` got two more corners, `ss_lowpass` (ss, 1.62 V, 125 C, res and cap low) and `ff_highpass` (ff, 1.98 V, -40 C, res and cap high), and ran `--corner ss_lowpass,ff_highpass` with the same benches. The offset at the two cold crossings has a configuration of its own, `signoff/ddcc_crossings.toml`, and its figures are in the offset section.

| crossing | X resistance at I(X) = -20 / 0 / +20 uA | smallest Z resistance | worst tracking error | Z current at I(X) = 0, X at VREF / VREF - 0.3 V / VREF + 0.3 V | phase margin, unity-gain frequency | smallest bandwidth, largest rise | ringing | gain error Y1 / Y2 / Y3 | supply at the run's IBIAS and 1.2 times that | restarts |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 12.3 / 7.55 / 5.89 ohm | 27.3 Mohm | 0.53% | -0.269 / 4.95 / -3.94 nA | 70.1 deg, 2.81 MHz | 3.95 MHz, 1.5 dB | 0.042 uV | 0.003 / 0.65 / 0.002% | 116.2 / 137.8 uA | 0 |
| ff, 125 C, 1.62 V | 17.7 / 10.1 / 7.6 ohm | 26.9 Mohm | 0.13% | 0.594 / 1.01 / -1.29 nA | 70.6 deg, 5.21 MHz | 8.60 MHz, 3.1 dB | 0.021 uV | 0.020 / 0.37 / 0.009% | 120.6 / 144.7 uA | 0 |
| tt, 0.8 IBIAS | 20.7 / 9.71 / 7.03 ohm | 677 Mohm | 0.045% | 0.178 / 0.444 / -0.0052 nA | 71.1 deg, 3.63 MHz | 5.36 MHz, 1.1 dB | 0.014 uV | 0.010 / 0.28 / 0.005% | 95.7 / 115.1 uA | 0 |
| ss, 0.8 IBIAS | 36.1 / 16.4 / 11.8 ohm | 77.3 Mohm | 0.088% | 0.57 / 0.865 / -0.131 nA | 76.5 deg, 2.91 MHz | 3.84 MHz, 1.9 dB | 0.050 uV | 0.011 / 0.11 / 0.007% | 96.3 / 115.7 uA | 0 |
| ff, 0.8 IBIAS | 13.9 / 6.51 / 4.68 ohm | 658 Mohm | 0.038% | -0.164 / 0.131 / -0.371 nA | 65.3 deg, 4.52 MHz | 7.33 MHz, 1.4 dB | 0.0038 uV | 0.026 / 0.63 / 0.005% | 95.6 / 115.0 uA | 0 |
| tt, 1.2 IBIAS | 9.9 / 6.87 / 5.57 ohm | 455 Mohm | 0.048% | 0.0229 / 0.466 / -0.252 nA | 76.3 deg, 3.74 MHz | 4.87 MHz, 1.4 dB | 0.0027 uV | 0.008 / 0.39 / 0.007% | 144.3 / 173.4 uA | 0 |
| ss, 1.2 IBIAS | 16.9 / 11.6 / 9.53 ohm | 3.58 Mohm | 0.39% | 1.18 / 1.95 / -3.93 nA | 78.9 deg, 3.00 MHz | 3.77 MHz, 2.1 dB | 0.015 uV | 0.052 / 0.98 / 0.029% | 144.4 / 171.8 uA | 0 |
| ff, 1.2 IBIAS | 6.61 / 4.57 / 3.68 ohm | 482 Mohm | 0.061% | -0.322 / 0.138 / -0.607 nA | 71.9 deg, 4.74 MHz | 6.75 MHz, 1.5 dB | 0.00067 uV | 0.009 / 0.30 / 0.007% | 144.2 / 173.5 uA | 0 |
| ss devices, low passives | 15.6 / 9.22 / 7.12 ohm | 19.2 Mohm | 0.15% | 0.696 / 1.14 / -1.46 nA | 66.9 deg, 5.08 MHz | 8.46 MHz, 3.0 dB | 0.019 uV | 0.015 / 0.22 / 0.008% | 120.5 / 144.4 uA | 0 |
| ff devices, high passives | 13.0 / 7.86 / 6.05 ohm | 560 Mohm | 0.05% | -0.253 / 0.121 / -0.498 nA | 74.0 deg, 2.71 MHz | 3.48 MHz, 1.5 dB | 0.00065 uV | 0.009 / 0.34 / 0.008% | 119.9 / 144.2 uA | 0 |

- The X resistance meets the plan's 25 ohm at every crossing but ss at 0.8 IBIAS, where MXN keeps 12 uA at I(X) = -20 uA and reads 36.1 ohm. The row's 50 ohm holds everywhere.
- The Z current at I(X) = 0 stays under 10 nA at every crossing and every level of X, 4.95 nA at worst at ss, -40 C and 1.62 V with X at VREF - 0.3 V. Tracking holds 2% at every crossing without mismatch.
- The phase margin meets 60 degrees at every crossing, 65.3 degrees at worst at ff and 0.8 IBIAS.
- The bandwidth misses the 5 MHz stretch row at five crossings, 3.48 MHz at worst with ff devices and high passives.
- Y2's gain error holds 1% at every crossing, 0.98% at worst at ss and 1.2 IBIAS, at the steps of Y2 about case 1 and its mirror.
- At ss and 1.2 IBIAS the Z resistance falls to 3.58 Mohm with Z at VREF + 0.15 V, where MZP and its cascode carry 48 uA in 0.37 V (review R2, fifth review F7).

Every miss stands on `signoff/pending`.

## Power-up from 0 V

Each corner and crossing was powered up from 0 V, outside CI, by `benches/study/power_up.sp`, run from `benches/study` as `ngspice -b corner_CORNER.sp power_up.sp`. VDD and IBIAS ramp from 0 in 10 us, Y1 = VREF + 0.2 V, Y2 = VREF - 0.1 V, Y3 = VREF, Z is held at VREF, X is unloaded, and no nodeset is given, with `tran 1u 800u 0 1u uic`. The deck runs once at each IBIAS scale and once with every Y at VREF. The error is V(X) - (V(Y1) - V(Y2) + V(Y3)), averaged from 750 to 800 us.

| condition | error | last time X was more than 1 mV from its level | largest distance from its level after 300 us |
|---|---|---|---|
| tt | -0.16 mV | 696 us | 5.8 mV |
| ss | 0.14 mV | 309 us | 1.2 mV |
| ff | -0.20 mV | 419 us | 2.6 mV |
| ss, -40 C, 1.62 V | -0.02 mV | 406 us | 1.0 mV |
| ff, 125 C, 1.62 V | 0.23 mV | 400 us | 1.1 mV |
| tt / ss / ff, 0.8 IBIAS | -0.22 / 0.02 / -0.27 mV | 667 / 295 / 575 us | 4.7 / 0.8 / 3.6 mV |
| tt / ss / ff, 1.2 IBIAS | -0.12 / 0.17 / -0.14 mV | 620 / 247 / 664 us | 4.5 / 0.7 / 4.4 mV |
| ss devices, low passives | 0.10 mV | 214 us | 0.5 mV |
| ff devices, high passives | -0.13 mV | 521 us | 2.0 mV |
| tt, every Y at VREF | -0.14 mV | 463 us | 2.5 mV |
| ss, -40 C, 1.62 V, every Y at VREF | 0.03 mV | 402 us | 1.1 mV |

Every run reaches Y1 - Y2 + Y3 within 0.3 mV, and none shows a second state. X first comes near its level at about 150 us. It then swings slowly, by up to 5.8 mV at tt, and comes within 1 mV of its level by 700 us at worst. The same deck on the earlier sizing, with sinks of 5/20 um and fold sources of three 20 um devices, came within 1 mV by 217 us at tt, and stayed within 0.4 mV after 300 us. We have not found which node sets the slow swing. With MBPC and MBNPC left out of a copy of the netlist, the largest distance after 300 us at tt falls to 3.2 mV, and X still comes within 1 mV only at 610 us.

## Operating points

Every bench of the block finds each point in the same way, through `benches/operating_point.ctl`.

- Each deck includes `benches/ddcc_state.inc`, which `dogmid state ddcc` writes from a power-up run of the schematic at tt, 27 C and 1.8 V. It holds a nodeset at its value at the end of that run on each net that an extracted netlist keeps by name: the ports X and IBIAS and 44 nets of the DDCC+ itself. The nets inside the gm cell and the kit's devices and the two joints of R_C's segments have none, since an extraction renumbers the devices and LVS merges series resistor segments, and ngspice stops on a parameter-valued nodeset on a missing net.
- ngspice's `op` starts from those nodesets. Its own transient fallback is turned off.
- The script then checks every node of the block against VSS - 0.1 V and VDD + 0.1 V. `benches/rails.py` reads them from the op's raw file, every node inside the instance xdut whatever its name, device nodes among them. A failed op makes no plot and counts as a point outside the rails. Such a point restarts: the supply and IBIAS ramp from zero in 10 us, a 500 us transient runs from all nodes at zero, the nodesets take the values at its end, and `op` runs again.
- A point that fails the check again voids the whole run, with `quit 1`, so that no row is judged on the points left. A rail check that cannot read the raw file voids it too.
- Each deck prints `restarts`, the number of restarts of the run.

We first tried ngspice's transient operating point as the restart, since it needs no names. With every source ramped over 10 us it landed on states within the rails that are not the block's, X at 0.70 V above Y after 100 us and 1.10 V below it after 200 us in the offset deck at tt, and a 500 us run took about four minutes. The restart therefore stays the deck's own power-up transient, and carries its state through the nodesets that every netlist keeps.

The false states that earlier runs kept were the model's, not the circuit's. The kit writes the res_xhigh_po body as rbody (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)) with bp2 = -0.1228, so a 22.8 um segment's resistance turns negative once it carries about 150 V. Once Newton's iterations reach such a voltage, the negative segments hold the state up, and ngspice's transient operating point started from there kept it too. One offset sample of the third review (seed 12250069) sat with R_A's inner nodes at 4.7e8 V. The junction areas that every finger now carries are right, but they were not the cause. R_D is now drawn in res_high_po, a plain resistor, and the old offset bench at that seed keeps every node of the new block inside the rails, the highest at 1.75 V. No run of this note needed a restart.

`tests/test_operating_point.py` rebuilds that state on the block as it stood with res_xhigh_po, kept in `tests/cases/operating_point/xhigh/`, with the offset deck as it stood before. It plants the state's values on the nodes that the nodesets now name, and checks that the bench restarts once and reads the same offset as the bench started from that block's power-up state, which needs no restart. It also plants a node just past either rail, named as an extraction names a net by its position, and checks that the whole run is void.

Two options stay in each deck. With the nodesets so near the answer, ngspice's default reltol of 1e-3 stopped Newton up to 0.3 mV short of it, which read as 0.27% of gain error on Y1, so the decks solve to 1e-6. And a shunt of 1 Tohm on every node kept Newton's first steps away from the voltages where the same xhigh_po expression overflows. Without it one point of the gain run at ss and 0.8 IBIAS printed ngspice's overflow error, which voids the run, although the point then converged. We keep the shunt, which draws under 2 pA from any node, because the test above still runs the benches on the block with res_xhigh_po.

The decks added for X and Z keep the shunt for a reason of their own. The starve_z_rgc fault cuts MZL off, which leaves the amplifier's drain ZG with no DC path, and without the shunt the zres and tracking benches on the patched copy found no operating point at tt. A run that fails so would be a crash, not a catch.

signoff starts ngspice with `ng_nomodcheck`. Without it, ngspice's model check stops every run at ss, because the pfet bin of MBC (1 um by 20 um) has Pclm = -0.0088 there. MBC is the diode that sets VCP. We have not measured what the negative Pclm does to VCP at ss. `tests/bench_run.py` starts ngspice with the same lines as signoff.

## What the sizing costs

The gate area of the block is 25644 um2 before layout, against the 20000 um2 stretch area of the whole block. The two fold sources take 9600 um2 of it and the gm cell 7040 um2, both for the offset, and the X and Z cascodes 1920 um2. The S2 followers, drawn from the Z cascode's finger, add 480 um2. Cc is 155 fF, a square of 8.64 um, and Cm 30 fF, a square of 3.72 um, 92 um2 together (`build/ddcc/predictions.md`). The laid-out gm cell is 16260 um2, against 9795 um2 with the sinks and quad of the earlier sizing.
