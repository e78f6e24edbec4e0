# Study of the DDCC+ schematic

`dogmid size ddcc --spec specs/ddcc.toml` sizes the whole block from the gm/ID tables and writes its schematic, `cells/ddcc.spice` once `make views` has copied it. This note gives the design as sized, how its predictions compare with ngspice, the offset budget, every bench of `signoff/ddcc.toml` at the locked corners and at the crossings, the planted faults, and how the benches find their operating points.

## The design

The loop is the second design of `doc/studies/x_follower_loop.md`, which gives the reasons for each choice and the fifth review of it. The block keeps the gm cell `ddcc_gm` as issue 7 built it, with R_D redrawn in res_high_po_0p69 at the same 164 kohm (`doc/studies/gm_cell.md`). Around it the sizing adds four parts.

| part | devices | what they do |
|---|---|---|
| fold | MF1, MF2 PMOS sources, MC1, MC2 PMOS cascodes, MN1 to MN4 low-voltage NMOS cascode mirror | P and N each carry 12.5 uA from VDD. The input pairs take 10 uA of it and 2.5 uA folds down. The mirror's diode side is on N and its output on P, which is node O |
| X follower | MXN with its regulated cascode MXC, amplifier MXA and load MXL, and MXP with its long-L cascode MXPC | class A, 40 uA. O drives MXN. The compensation capacitor CC (cap_mim_m3_1) runs from X through the damping resistor RC into OS, the source of MN4, and CM joins O and X |
| Z copies | MZN, MZC, MZA, MZL, MZP, MZPC, and MZD, MZE | copies of the X stack. MZD and MZE are MZPC's finger at its current density, draw 0.625 uA each from ZP and XP and drive MZPC's gate, so that ZP follows XP (review case S2) |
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
| MF1 current | 12.5 uA | 12.6 uA | 1.009 |
| MF1 gm (stack of three) | 57.0 uS | 57.1 uS | 1.002 |
| MXN gm | 588 uS | 583 uS | 1.009 |
| unity-gain frequency at tt | 4.58 MHz | 3.76 MHz | 1.22 |
| unity-gain frequency at ss | 3.54 MHz | 3.12 MHz | 1.13 |
| phase margin at tt | 75.0 degrees | 65.2 degrees | 1.15 |
| phase margin at ss | 84.8 degrees | 71.8 degrees | 1.18 |
| X resistance at tt, I(X) = -20 / +20 uA | 10.3 / 4.79 ohm | 12.7 / 5.95 ohm | 1.23 / 1.24 |
| X resistance at ss, I(X) = -20 / +20 uA | 16.6 / 7.59 ohm | 21.1 / 9.78 ohm | 1.27 / 1.29 |

These are from `dogmid predict` on the second loop design. The network now has seven nodes: P, N, the mirror gate DN, OS, O, X and the joint of Cc and R_C, with Cm between O and X and MN4 between O and OS. Every loop figure holds the 30% tolerance, but the X resistance sits close to it and is low at both corners. With Cc on OS the X resistance is omega (C_O + Cm) / (G gm_XN), and the network's C_O holds only the gate capacitances of the tables, not the drain junctions of MC1 and MN4 on O, so it reads C_O low. The loop's speed and margin err the same way, as before.

At ss, 125 C, R_D is 6% above its value at 27 C, since ngspice applies res_high_po's coefficients, and the network takes the same factor from the kit's card. With R_D in res_xhigh_po, which ngspice held flat, the X resistance at ss and -20 uA was 99.1 ohm and the phase margins 46.8 and 45.5 degrees.

With the first loop design the network had five nodes (P, N, the mirror gate DN, O and X), with every device's values read from the gm/ID tables at the corner, as now. A still earlier model took the loop's transconductance as a Miller integrator's with the pole split alone, and gave 87 degrees of phase margin at ss against 45 degrees. Three effects it left out set that loop, and the network keeps all three.

- The fold sources are three 20 um devices in series whose drain end sits near the edge of saturation, 0.26 V across with a saturation voltage of 0.22 V at tt. There its gate-drain capacitance is about 1.3 pF on each of P and N, which puts a pole near 4 MHz, next to the unity-gain frequency. The model finds the stack's levels from the tables and the drain voltage that VCP and the cascode's VSG leave at the corner.
- The mirror's stacks carry DN's signal through their gate capacitance to their inner nodes. Above about 1 MHz that current rivals their gm, so the slow path of the loop turns away from the fast one. The model solves each stack level by level, with its gate capacitances to its own drain and source.
- At 100 kHz the mirror path still carries much of its share, so the X resistance takes the whole loop transconductance there, not half.

With the first loop design the remaining errors had the same sign: the model was about 20% fast and about 10 degrees optimistic. Its bias voltages come from tables of 5 um fingers, while the cascode bias devices are 0.5 to 3 um wide. At tt it put P 36 mV lower than ngspice did, and the fold sources' gate-drain capacitance falls steeply there. With ngspice's own drain voltage for the fold sources, the model gave 48.8 degrees at tt.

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
| `signoff run signoff/ddcc.toml`, second loop design | 30, fixed seeds | -0.26 mV | 1.84 mV | -5.78 mV | 5.23 mV | 0 |
| `signoff sim signoff/ddcc.toml offset --schematic --samples 100 --seed 1227 -j 2`, second loop design | 100 | -0.34 mV | 1.60 mV | -5.14 mV | 4.46 mV | 0 |
| first loop design: `signoff run signoff/ddcc.toml` | 30, fixed seeds | -0.19 mV | 1.76 mV | -5.48 mV | 5.10 mV | 0 |
| first loop design: `--seed 1228` | 100 | -0.06 mV | 1.59 mV | -4.83 mV | 4.70 mV | 0 |
| with R_D in res_xhigh_po: `signoff run` | 30, fixed seeds | -0.36 mV | 1.73 mV | -5.55 mV | 4.83 mV | 0 |
| with R_D in res_xhigh_po: `--seed 1225` | 100 | -0.25 mV | 1.73 mV | -5.44 mV | 4.94 mV | 0 |
| with R_D in res_xhigh_po: `--seed 1226` | 100 | 0.07 mV | 1.62 mV | -4.78 mV | 4.93 mV | 0 |

The row holds in every run. The second loop design lowers VCN, which moves the fold mirror's stacks closer to the edge of saturation, and the 30-sample run lost 0.30 mV of margin against the first design. With VCN lowered further the same run read -8.6 mV, so that lever stays closed (`doc/studies/x_follower_loop.md`). The 100-sample run at seed 1227 meets the row at -5.14 mV, and its sigma equals the table's 1.60 mV. With the first design the worst run kept 0.52 mV of margin. The 100-sample run at seed 1228 took 65 s on this machine while other jobs shared it, and no sample needed a restart. The 30-sample sigma is 10% above the table, inside the spread of 30 samples, and the 100-sample sigma at seed 1228 is 1% under it. The input sinks of the gm cell are the largest term. Growing them would take a stacked sink in the gm cell's layout.

## Supply current

| IBIAS | predicted | tt | ss | ff |
|---|---|---|---|---|
| 1.0 times | 118.1 uA | 120.4 uA | 120.7 uA | 120.2 uA |
| 1.2 times | 141.8 uA | 145.0 uA | 144.3 uA | 144.8 uA |

The bench counts I(VDD) plus IBIAS, since IBIAS is fed from the same supply. The measured figures are from `signoff run signoff/ddcc.toml` in `make check`, like those of the next section.

## Gain error at the locked corners

The gain bench steps each Y alone by -0.3 to +0.3 V. It also steps Y1 and Y2 by 0.1 V toward VREF about case 1 of the review (Y1 = 1.4 V, Y2 = Y3 = 0.8 V) and about its mirror. Y3 takes no step about those points, since X then sits on the edge of its window and any step of Y3 inside the input window takes X past VREF +- 0.3 V. The deck prints X and the inputs in mV from VREF, and `benches/gain.py` checks every printed input against the plan before it takes the errors.

| row | tt | ss | ff |
|---|---|---|---|
| gain_error_y1 | 0.012% | 0.014% | 0.016% |
| gain_error_y2 | 0.35% | 0.77% | 0.19% |
| gain_error_y3 | 0.008% | 0.011% | 0.007% |

Y2 has the largest error at every corner, at its steps about case 1 and its mirror. With R_D in res_xhigh_po it read 0.32%, 0.52% and 0.17%. On the gm cell alone, with the loop closed by a behavioural gain, the step of Y2 about case 1 already gives 0.80% at tt and 0.88% at ss, both at 1.2 IBIAS (`benches/study/gm_case1_y2.sp`), so the cell's own operating point in case 1 sets most of it (`doc/studies/gm_cell.md`). Mismatch of R_D adds 0.22% one sigma on silicon, which these rows do not see.

## X and Z at the locked corners

The xres, zres and tracking benches force I(X) with a current source, so the loop holds X, and Z is held by a source. These figures are from `signoff run signoff/ddcc.toml` on the schematic without mismatch, with Cc at 122 fF, except the X resistance, which is from the run of the next section with Cc at 155 fF. Cc enters none of the other DC figures.

| figure | tt | ss | ff |
|---|---|---|---|
| X resistance at I(X) = -20 / 0 / +20 uA, largest from 10 Hz to 100 kHz | 12.7 / 7.7 / 5.97 ohm | 21.1 / 12.5 / 9.66 ohm | 8.66 / 5.24 / 4.02 ohm |
| Z resistance, smallest of nine points | 560 Mohm | 13.6 Mohm | 565 Mohm |
| tracking error, worst of 30 points | 0.007% | 0.14% | 0.046% |
| Z current at I(X) = 0, X at VREF / VREF - 0.3 V / VREF + 0.3 V | 0.07 / 0.41 / -0.16 nA | 0.93 / 1.38 / -1.43 nA | -0.22 / 0.15 / -0.46 nA |

With the first loop design the same benches gave 53.1, 102.1 and 35.4 ohm at I(X) = -20 uA, and 22.2 nA into Z at ss with X at VREF + 0.3 V.

- The X resistance is largest at 100 kHz and at I(X) = -20 uA in every run, where MXN keeps 20 uA. It meets the plan's 25 ohm at every locked corner. With Cc on OS the loop band sees only the capacitance on O, the output gates and Cm, and not Cc.
- The smallest Z resistance at ss is at I(X) = +20 uA with Z at VREF + 0.15 V. Every point at tt and ff is above 500 Mohm.
- The tracking error is largest at I(X) = +-1 uA, where the quiescent Z current counts against 1 uA. That current stays under 1.5 nA at every corner and level of X, since the S2 followers now balance at ZP = XP and the RGC amplifiers keep their loads in saturation.
- X moves by at most 0.21 mV across the forced currents, at ss, and MXN and MZN step by 20.0 uA between the points at every corner. `tests/test_benches.py` checks both at tt.

The zres bench takes rz from two operating points 20 mV apart, so each change of I(Z) is a few tens of pA on 20 to 60 uA. The deck subtracts the currents from the two points' plots, since a control variable keeps only six digits. At tt, I(X) = 0 and Z at VREF the step gives 1104 Mohm, and a small-signal run at 1 Hz agrees within 5% (`test_zres_step_agrees_with_a_small_signal_run`).

## The loop at the locked corners

| figure | tt | ss | ff |
|---|---|---|---|
| phase margin into 1 pF at I(X) = -20 / 0 / +20 uA | 67.1 / 67.8 / 68.0 degrees | 73.8 / 74.4 / 74.6 degrees | 60.6 / 61.4 / 61.6 degrees |
| loop unity-gain frequency at I(X) = 0 | 3.17 MHz | 2.61 MHz | 3.86 MHz |
| bandwidth from Y1 / Y2 / Y3 into 1 pF | 5.38 / 4.46 / 5.38 MHz | 4.45 / 3.39 / 4.45 MHz | 6.52 / 5.80 / 6.52 MHz |
| rise of the response above its low-frequency level, Y1 / Y2 / Y3 | 1.62 / 1.03 / 1.62 dB | 1.17 / 0.80 / 1.17 dB | 2.11 / 1.34 / 2.11 dB |
| ringing of X unloaded after the kick | 0.0012 uV | 0.0024 uV | 0.0014 uV |
| THD, 0.4 Vpp at 10 kHz on Y1 | 0.0027% | 0.0041% | 0.0019% |

These are from `signoff sim signoff/ddcc.toml stability bw ring xres thd --schematic --corner tt,ss,ff` on the committed schematic, with Cc at 155 fF. With Cc at 122 fF, `signoff run` gave 57.4 degrees at ff and 4.39 MHz at ss. The first loop design gave 46.9, 45.3 and 40.8 degrees at I(X) = -20 uA.

The stability bench cuts the loop at the gate of M4 in a copy of the netlist that signoff hands it and puts the test source there, as `dogmid predict` does. `test_loop_predictions_agree_with_the_benches` holds `dogmid size`'s unity-gain frequency, phase margin and both X resistance points at tt and ss to 30% of the stability and xres benches. The phase margin meets the plan's 60 degrees at every locked corner, with 0.6 degrees to spare at ff, and the bandwidth misses the 5 MHz stretch row at tt and ss.

The thd bench lets four periods settle and transforms the next five, kept as 8192 samples, so that each harmonic falls in its own bin without a window. With two periods of settling the transform read 0.019% at tt, since X still moved by about 30 uV between 300 us and 400 us. In `signoff run` ngspice's own fourier of the last period, printed in the same log, gives 0.00177%, 0.00318% and 0.00115% at tt, ss and ff against the transform's 0.00179%, 0.00322% and 0.00115%. `tests/test_benches.py` holds the two within 20% at tt.

## The benches on the extracted gm cell

Once the block is laid out, signoff runs every bench on the netlist that it extracts. We ran every bench of `signoff/ddcc.toml` at the three locked corners on two copies of this tree, one as committed and one whose `cells/ddcc_gm.spice` is the gm cell that `signoff extract signoff/ddcc.toml ddcc_gm` writes from `build/gds/ddcc_gm.gds`. That netlist holds 162 renumbered devices, the end dummies and 34 resistor segments among them, with the joints of R_D's segments named by their position, and 183 wiring capacitors. Each copy ran

    signoff sim signoff/ddcc.toml gain offset supply xres zres tracking bw thd ring stability --schematic -j 3

| figure | tt schematic / extracted gm | ss schematic / extracted gm | ff schematic / extracted gm |
|---|---|---|---|
| gain error Y1 / Y2 / Y3, worst | 0.012 / 0.351 / 0.0076% and 0.013 / 0.351 / 0.0076% | 0.015 / 0.769 / 0.0111% and 0.015 / 0.769 / 0.0109% | 0.016 / 0.188 / 0.0070% and 0.016 / 0.188 / 0.0070% |
| supply at IBIAS and 1.2 IBIAS | 120.38 / 144.96 uA, both | 120.69 / 144.31 uA, both | 120.17 / 144.81 uA, both |
| X resistance, largest | 12.745 / 12.735 ohm | 21.056 / 21.040 ohm | 8.662 / 8.657 ohm |
| Z resistance, smallest | 559.97 / 560.00 Mohm | 13.639 / 13.639 Mohm | 565.45 / 565.38 Mohm |
| tracking error, worst | 0.0423 / 0.0423% | 0.1439 / 0.1439% | 0.0468 / 0.0468% |
| Z current at I(X) = 0, range | -0.157 to 0.413 nA, both | -1.43 to 1.38 nA, both | -0.463 to 0.154 nA, both |
| distortion | 0.00271 / 0.00263% | 0.00406 / 0.00399% | 0.00186 / 0.00179% |
| phase margin, least | 67.1 / 78.0 deg | 73.8 / 83.0 deg | 60.6 / 73.5 deg |
| unity-gain frequency at that point | 3.17 / 2.97 MHz | 2.61 / 2.47 MHz | 3.86 / 3.66 MHz |
| bandwidth, smallest and largest of the three inputs | 4.46 to 5.38 / 4.23 to 7.35 MHz | 3.39 to 4.45 / 3.27 to 8.58 MHz | 5.80 to 6.52 / 5.53 to 8.16 MHz |
| rise above the low-frequency gain, largest | 1.62 / 3.10 dB | 1.17 / 3.92 dB | 2.11 / 2.46 dB |
| ringing | 0.0011 / 0.0008 uV | 0.0022 / 0.0032 uV | 0.0014 / 0.0008 uV |
| restarts | 0 / 0 | 0 / 0 | 0 / 0 |

The offset row, 30 samples at tt, reads -5.78 mV (sigma 1.84 mV) on the schematic and 5.40 mV (sigma 1.80 mV) with the extracted gm cell. The mean moves from -0.28 to 0.02 mV. The extracted devices are numbered otherwise, so each sample draws its mismatch in another order and the two runs are different sets of samples. Without mismatch the offset deck reads -0.1952 mV on both at tt.

- Every run found its points with no restart, and no run was void.
- The DC figures agree to the last digit or two that the benches print, since only the extracted junction areas differ. `tests/test_benches.py` runs every bench at tt on both netlists and holds the offset without mismatch and the supply to 0.01, the tracking errors to 1e-4 percentage points, the gain errors to 0.005, the Z resistance to 0.5% and the X resistance to 1%.
- The loop moves. The extracted gm cell holds 74 fF between S1 and S2 and 75 fF between S3 and S4, across R_D's 164 kohm, which by hand puts a zero near 13 MHz in each pair's Gm (fourth review, L5). It also holds 77 fF between S2 and S3, which couples the two pairs. Its phase lead raises the least phase margin by 9 to 13 degrees at every corner, and the unity-gain frequency falls by 5 to 7%.
- The same zero lifts the response from Y1 and Y3 near the loop's crossing, so their bandwidth rises and peaks by up to 3.9 dB at ss, while the bandwidth from Y2 falls, to 3.27 MHz at ss. The stretch row still misses at ss.

The loop network of `dogmid size` and `dogmid predict` does not hold this capacitance yet. It comes with the top cell's layout, whose study measures the block after extraction.

## Faults

`signoff/ddcc.toml` plants the specification's first two faults and one of our own, each a patch of `cells/ddcc.spice` in `tests/faults/`, and the fault that unbalances the quad, below the table. The figures below are from the clean and the faulted copies of `signoff run signoff/ddcc.toml` with Cc at 122 fF, before Cc was raised to 155 fF.

| fault | row | tt clean / faulted | ss clean / faulted | ff clean / faulted |
|---|---|---|---|---|
| halve_x_follower: 8 of the 16 fingers of MXP removed | x_resistance | 12.7 / 945 ohm | 20.9 / 7296 ohm | 8.64 / 595 ohm |
| starve_z_rgc: the gates of MZL at VDD | z_resistance | 560 / 3020 Mohm | 13.6 / 18.9 Mohm | 565 / 5052 Mohm |
| starve_z_rgc_tracking: the same patch | iz_ix_error | 0.007% / 4150% | 0.14% / 4186% | 0.046% / 4135% |
| drop_output_miller: CM left out, Cc at 122 fF | ringing | 0.0007 uV / 1.50 V | 0.0024 uV / 1.27 V | 0.0005 uV / 1.68 V |

- Halving MXP halves I_Q, so at I(X) = -20 uA MXN runs out of current and the loop loses X. The row now passes clean at every corner, so signoff's faults check counts the catch.
- With the amplifier's bias cut, ZG falls, MZC turns off and Z sources the whole of MZP's current. The PMOS cascode and the S2 follower then hold Z above 5 Mohm, so z_resistance passes with the fault, as review R8 foresaw. The case stays a listed miss, and the cascode was not weakened to catch it. The tracking entry catches the same patch at every corner.
- Without CM the inner loop through Cc, OS, MN4, O and MXN oscillates with X unloaded (fifth review, F4). X then swings by 1.3 to 1.7 V peak to peak. `tests/test_benches.py` also runs the ring bench on the patched copy at tt and holds the ringing above 0.1 V there.

The specification's last circuit fault, unbalance_quad, widens M1 by 10%, to 5.5 um a finger, in `specs/ddcc_gm.toml`, which both the schematic and the layout of the gm cell read. Its build is `make build views`, so that the faulted `cells/ddcc_gm.spice` is the one that signoff simulates, and the entry names the offset row's schematic item, since the row's layout item fails with or without a fault until the top cell is drawn. The faulted build changes only M1's 16 fingers in `cells/ddcc_gm.spice` and nothing in `cells/ddcc.spice`. `dogmid size` reads the quad's first device, M1, for the gm cell's slope, so its record moves a little (Cc from 155.19 to 155.24 fF, the same drawn side), and `make views` writes nodesets a few mV off.

| run at tt, 30 samples | mean | sigma | mean - 3 sigma / mean + 3 sigma | offset row |
|---|---|---|---|---|
| clean copy | -0.275 mV | 1.836 mV | -5.783 / 5.234 mV | met |
| copy with unbalance_quad | 4.261 mV | 1.829 mV | -1.225 / 9.747 mV | missed |

The mean moves by 4.54 mV, against the plan's hand figure of 4.4 mV. Sample by sample on the same seeds the shift is 4.50 to 4.58 mV. Both runs were `signoff sim signoff/ddcc.toml offset --schematic --corner tt -j 2`, on copies of this tree before its bench changes, which move no DC figure. The faults check of `signoff run signoff/ddcc.toml`, run by `.ci/run` on a clean clone with the bench changes, reported it caught by spec:offset/schematic at 9.747 mV.

## Crossings

Each crossing ran once on the schematic of the second loop design, outside CI, from a copy of the project, as

    signoff sim signoff/ddcc.toml xres zres tracking stability bw ring gain supply --schematic --corner ss --at temp=-40 -j 4
    signoff sim signoff/ddcc.toml xres zres tracking stability bw ring gain supply --schematic --corner ff --at temp=125 --at vdd=1.62 -j 4
    signoff sim signoff/ddcc.toml xres zres tracking stability bw ring gain supply --schematic --corner tt,ss,ff --at ibias_scale=0.8 -j 4
    signoff sim signoff/ddcc.toml xres zres tracking stability bw ring gain supply --schematic --corner tt,ss,ff --at ibias_scale=1.2 -j 4

signoff cannot set the passives with `--at`, so for ss devices with low passives and ff devices with high passives the copy's `signoff/ddcc.limits.toml` got two more corners, `ss_lowpass` (ss, 1.62 V, 125 C, res and cap low) and `ff_highpass` (ff, 1.98 V, -40 C, res and cap high), and ran `--corner ss_lowpass,ff_highpass` with the same benches.

| crossing | X resistance at I(X) = -20 / 0 / +20 uA | smallest Z resistance | worst tracking error | Z current at I(X) = 0, X at VREF / VREF - 0.3 V / VREF + 0.3 V | phase margin, unity-gain frequency | smallest bandwidth, largest rise | ringing | gain error Y1 / Y2 / Y3 | supply at the run's IBIAS and 1.2 times that | restarts |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 11.8 / 7.26 / 5.67 ohm | 26.8 Mohm | 0.55% | -0.0667 / 5.2 / -4.55 nA | 58.5 deg, 2.49 MHz | 3.67 MHz, 2.3 dB | 0.014 uV | 0.003 / 1.12 / 0.002% | 116.5 / 137.6 uA | 0 |
| ff, 125 C, 1.62 V | 15.4 / 8.8 / 6.66 ohm | 22.4 Mohm | 0.12% | 0.678 / 1.1 / -1.23 nA | 71.8 deg, 4.41 MHz | 6.43 MHz, 1.1 dB | 0.00081 uV | 0.023 / 0.57 / 0.008% | 120.5 / 144.6 uA | 0 |
| tt, 0.8 IBIAS | 19.1 / 8.95 / 6.48 ohm | 684 Mohm | 0.04% | 0.137 / 0.402 / -0.0454 nA | 64.9 deg, 3.05 MHz | 4.43 MHz, 1.6 dB | 0.001 uV | 0.015 / 0.06 / 0.005% | 95.9 / 115.5 uA | 0 |
| ss, 0.8 IBIAS | 31.8 / 14.5 / 10.4 ohm | 75.4 Mohm | 0.09% | 0.568 / 0.863 / -0.15 nA | 72.5 deg, 2.52 MHz | 3.33 MHz, 1.1 dB | 0.0019 uV | 0.013 / 0.33 / 0.006% | 96.4 / 115.9 uA | 0 |
| ff, 0.8 IBIAS | 13 / 6.09 / 4.38 ohm | 665 Mohm | 0.04% | -0.145 / 0.15 / -0.35 nA | 57.9 deg, 3.66 MHz | 5.64 MHz, 2.1 dB | 0.001 uV | 0.032 / 0.34 / 0.005% | 95.6 / 115.2 uA | 0 |
| tt, 1.2 IBIAS | 10.1 / 6.98 / 5.65 ohm | 457 Mohm | 0.05% | 0.00443 / 0.447 / -0.27 nA | 68.6 deg, 3.27 MHz | 4.48 MHz, 1.6 dB | 0.00048 uV | 0.013 / 0.80 / 0.010% | 145.0 / 174.4 uA | 0 |
| ss, 1.2 IBIAS | 15.4 / 10.7 / 8.8 ohm | 1.68 Mohm | 0.43% | 2.48 / 3.29 / -4.26 nA | 73.6 deg, 2.72 MHz | 3.54 MHz, 1.2 dB | 0.0089 uV | 0.042 / 1.39 / 0.024% | 144.3 / 170.8 uA | 0 |
| ff, 1.2 IBIAS | 6.83 / 4.71 / 3.79 ohm | 487 Mohm | 0.06% | -0.278 / 0.181 / -0.561 nA | 62.5 deg, 4.02 MHz | 5.91 MHz, 2.1 dB | 0.0012 uV | 0.014 / 0.62 / 0.009% | 144.8 / 174.5 uA | 0 |
| ss devices, low passives | 14.5 / 8.58 / 6.64 ohm | 13.6 Mohm | 0.14% | 0.927 / 1.38 / -1.43 nA | 68.4 deg, 4.41 MHz | 6.73 MHz, 1.1 dB | 0.0014 uV | 0.020 / 0.44 / 0.009% | 120.7 / 144.3 uA | 0 |
| ff devices, high passives | 12.7 / 7.68 / 5.9 ohm | 565 Mohm | 0.05% | -0.218 / 0.154 / -0.463 nA | 61.2 deg, 2.47 MHz | 3.50 MHz, 2.2 dB | 0.00093 uV | 0.011 / 0.62 / 0.009% | 120.2 / 144.8 uA | 0 |

- The first runs had Cc at 122 fF. We reran the stability, bw, ring and xres benches with Cc at 155 fF, and those four columns come from the rerun, while Cc enters none of the DC figures of the others.
- The X resistance meets the plan's 25 ohm at every crossing but ss at 0.8 IBIAS, where MXN keeps 12 uA at I(X) = -20 uA and reads 31.8 ohm. The row's 50 ohm holds everywhere.
- The Z current at I(X) = 0 stays under 10 nA at every crossing and every level of X, 5.2 nA at worst at ss, -40 C and 1.62 V with X at VREF - 0.3 V, against 30.6 to 50.5 nA there with the first design. Tracking holds 2% at every crossing.
- The phase margin misses 60 degrees at ff with 0.8 IBIAS (57.9 degrees) and at ss, -40 C and 1.62 V (58.5). With Cc at 122 fF it read 54.0 and 56.4 there, and also missed at ff with 1.2 IBIAS and with high passives. The stability command did not read IBIAS's scale at first, since signoff gives a command its parameters in the environment, and its first runs at 0.8 and 1.2 IBIAS repeated the nominal figures. `benches/stability.py` now sets it from `SIGNOFF_IBIAS_SCALE`, and the rows of the table at 0.8 and 1.2 IBIAS come from runs with it.
- The bandwidth misses the 5 MHz stretch row at most crossings, 3.33 MHz at worst at ss and 0.8 IBIAS.
- Y2's gain error misses 1% at ss, -40 C and 1.62 V (1.12%) and at ss and 1.2 IBIAS (1.39%), at the steps of Y2 about case 1 and its mirror, as with the first design (1.10% and 1.04%).
- At ss and 1.2 IBIAS the Z resistance falls to 1.68 Mohm with Z at VREF + 0.15 V, where MZP and its cascode carry 48 uA in 0.37 V (review R2, fifth review F7).

Every miss stands on `signoff/pending`.

## Power-up from 0 V

Each corner and crossing was powered up once from 0 V, outside CI, in a deck of its own with the same models and start-up lines as signoff's runs: VDD and IBIAS ramp from 0 in 10 us, Y1 = VREF + 0.2 V, Y2 = VREF - 0.1 V, Y3 = VREF, Z held at VREF, X unloaded, no nodesets, `tran 1u 800u 0 1u uic`. The error is V(X) - (V(Y1) - V(Y2) + V(Y3)), averaged from 750 to 800 us.

| condition | error | last time X was more than 1 mV from its level |
|---|---|---|
| tt | -0.16 mV | 202 us |
| ss | 0.09 mV | 202 us |
| ff | -0.17 mV | 208 us |
| ss, -40 C, 1.62 V | 0.06 mV | 191 us |
| ff, 125 C, 1.62 V | 0.27 mV | 184 us |
| tt / ss / ff, 0.8 IBIAS | -0.17 / 0.05 / -0.19 mV | 244 / 233 / 225 us |
| tt / ss / ff, 1.2 IBIAS | -0.18 / 0.17 / -0.16 mV | 187 / 176 / 176 us |
| ss devices, low passives | 0.07 mV | 197 us |
| ff devices, high passives | -0.13 mV | 225 us |
| tt, every Y at VREF | -0.20 mV | 203 us |
| ss, -40 C, 1.62 V, every Y at VREF | -0.03 mV | 193 us |

Every run reaches Y1 - Y2 + Y3 within 0.3 mV, and none shows a second state. The fold sources' 20 um gates, charged from the 0.625 uA of their bias diode, set the start-up time. The trapezoidal integration of ngspice leaves an alternation of up to 0.2 mV between steps in the last 50 us at ff. A rerun at tt and ff with `method=gear` on the first build of this design removed it without moving the mean.

## Operating points

Every bench of the block finds each point in the same way, through `benches/operating_point.ctl`.

- Each deck includes `benches/ddcc_state.inc`, which `dogmid state ddcc` writes from a power-up run of the schematic at tt, 27 C and 1.8 V. It holds a nodeset at its value at the end of that run on each net that an extracted netlist keeps by name: the ports X and IBIAS and 40 nets of the DDCC+ itself. The nets inside the gm cell and the kit's devices and the two joints of R_C's segments have none, since an extraction renumbers the devices and LVS merges series resistor segments, and ngspice stops on a parameter-valued nodeset on a missing net.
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

The gate area of the block is 25930 um2 before layout, against the 20000 um2 stretch area of the whole block. The two fold sources take 15600 um2 of it for the offset, the gm cell 3520 um2 and the X and Z cascodes 1920 um2. The S2 followers, drawn from the Z cascode's finger, add 480 um2. Cc is 155 fF, a square of 8.66 um, and Cm 30 fF, a square of 3.72 um, 93 um2 together against the 108 um2 of the first design's Miller capacitor (`build/ddcc/predictions.md`).
