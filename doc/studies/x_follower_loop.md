# X follower loop, second design

This note describes the X follower loop of the DDCC+ as `dogmid size ddcc` now draws it, in the terms of the plan's topology (gm cell, gain stage, X follower, Z mirrors). Its first version was written before the block was benched whole, and one reviewer read that version with the specification alone (doc/design_review.rst, fifth review). The last section says what changed after the review and the benches. Figures marked as trials come from `signoff sim` runs on hand-edited copies of the first schematic, and figures marked as hand figures are estimates. The benched figures of the built block are in doc/studies/ddcc_schematic.md.

## The loop

The gm cell, the fold sources MF1 and MF2, the fold mirror MN1 to MN4 and the class A output stage keep their sizes and currents from the first design, so the offset table and the supply are unchanged. Four things change, and two more came after the review (last section).

| part | first design | second design | why |
|---|---|---|---|
| compensation | Cc = 219 fF from X to O (Miller) | Cc from X through R_C = 30.8 kohm into OS, the source of the mirror's output cascode MN4, 122 fF at review and 155 fF after it | the X resistance no longer rests on Cc |
| fold cascodes MC1, MC2 | 2 x 3/1 um, body at VDD | 4 x 4.5/1 um, each in its own n-well tied to its source | the pole on P and N |
| output sinks MXN, MZN | 3 x 4.5/0.5 um | 2 x 3/0.25 um, cascodes MXC and MZC kept at 0.5 um with the same W/L | the capacitance on O |
| Z copies | RGC amplifiers MXA and MZA of 1/1 um, S2 followers MZD and MZE of 4/2 um | MXA and MZA 2 x 4.5/1 um, MZD and MZE drawn from MZPC's finger (3 in parallel, 4 in series) | quiescent Z current at the crossings |
| local Miller capacitor | none | Cm = 30 fF from O to X, added after the review | the inner loop oscillated with X unloaded |
| mirror cascode bias VCN | MBN 1 x 0.5/20 um | MBN 1 x 1/20 um, added after the review | MN4 in saturation when O falls |

R_C is three segments of res_high_po_0p69 of R_D's length, so it moves with R_D over the corners.

## Normal operation

In the loop band the X resistance with Cc on OS is, by hand,

    rx = omega C_O / (G gm_XN)

where C_O is the capacitance on O, G the gm cell's slope into O (11 uS below the mirror's doublet) and gm_XN the gm of MXN at the forced current. Cc drops out, since the current that it draws from X enters OS, passes MN4 and lands on O, where it only adds to G by omega Cc (0.08 uS at 100 kHz). With MXN at 20 uA (0.3 mS, a figure of ss at -40 C, as the review found; at 125 C it is 0.24 mS) and C_O near 45 fF, rx at 100 kHz is about 9 ohm at ss, a hand figure. The plan's 25 ohm leaves room for 0.8 IBIAS, where MXN keeps 12 uA.

The loop's unity-gain frequency is still G/2 over 2 pi Cc above the doublet, about 4 to 5 MHz at ss with 122 fF, chosen for the 5 MHz bandwidth stretch row. O now carries only the two output gates and the drains of MC1 and MN4, so the output pole moves far above the loop and the margin is set by the pole on P and N. With bodies on sources the fold cascodes lose their body effect, which lowers P and N by 70 to 90 mV at ss, -40 C and 1.62 V, so the drain level of each 3-stack fold source leaves the edge of saturation and its gate-drain capacitance falls. Their larger width raises gm/ID to 16 at tt, and both raise the pole on P and N.

Cc, OS, MN4, O and MXN form an inner loop. MN4 carries only the 2.5 uA fold branch, so OS has a pole near 30 MHz with Cc on it, and without R_C that inner loop peaks near 50 MHz: in trials the closed-loop response from Y1 to X rose by 12 dB there at tt with 130 fF, although the outer loop showed 84 degrees of margin. R_C limits the current that Cc can push into OS above 1/(2 pi R_C Cc), about 42 MHz with 122 fF. The trials gave these peaks of the response from Y1 into 1 pF.

| R_C | tt | ss | ff | ss, -40 C, 1.62 V | Y2 bandwidth at ss |
|---|---|---|---|---|---|
| none | 12.2 dB | 6.0 dB | 12.0 dB | 4.2 dB | 5.71 MHz |
| 20 kohm | 3.9 dB | 10.4 dB | 2.5 dB | 1.3 dB | 5.12 MHz |
| 30 kohm | 2.1 dB | 7.4 dB | 1.0 dB | 1.2 dB | 4.91 MHz |
| 45 kohm | 1.3 dB | 5.9 dB | 0.9 dB | 1.2 dB | 4.66 MHz |

The response from Y2 peaks by under 1 dB in every case above. Y1 and Y3 drain into P, which reaches O through MC1 alone, while the feedback from X reaches O mostly through N and the mirror, so above the loop's unity-gain frequency Y1 and Y3 drive O harder than X can hold it. That part of the peak is in the forward path and R_C only limits it. The stability bench measures the outer loop at the gate of M4, which does not see this.

## Z copies

The tracking row at 1 uA needs under 20 nA of quiescent Z current, and the issue asks for 10 nA or less at every crossing, with X at VREF and at VREF +- 0.3 V (review case 2). Two effects gave the 30.6 nA at ss, -40 C and 1.62 V of the first design.

- The follower pair MZD and MZE holds ZP on XP. At that corner ZH, the gate of MZPC, falls to 0.16 V and ZM to 0.21 V, so the sinks MSZD and MSZE, 5/20 um at 0.625 uA, sit at the edge of saturation at different drain voltages and differ by 9 nA. MZE then balances with XP 0.7 mV below ZP, which moves 30 uS of MXP by 21 nA. Drawing MZD and MZE from MZPC's finger at its current density puts ZM where ZH must be, so the two sinks see the same drain voltage and the pair balances at ZP = XP whatever the sinks do. In a trial the Z current with X at VREF fell from 30.6 nA to 0.15 nA there.
- The RGC amplifiers MXA and MZA hold XD at their own VGS, 0.69 V at that corner. MXC then needs its gate at 1.58 V, 40 mV under VDD, so MXL leaves saturation and carries 0.44 uA instead of 1.25 uA, and with X at VREF - 0.3 V MXC enters triode. XD and ZD then differ by 3.8 mV, and 33 nA flows. MXA and MZA at gm/ID 22 (2 x 4.5/1 um) bring XD to about 0.62 V, and in a trial the Z current stayed under 4.4 nA at every locked corner and crossing at all three levels of X.

MZD and MZE carry the same 0.625 uA as before, so the supply does not change.

## Headroom at ss, -40 C and 1.62 V

| stack | needs | has (trial) |
|---|---|---|
| MXP and MXPC, X at VREF | about 0.35 V | 0.52 V |
| MXA gate (XD) plus MXC VGS under MXL | under 1.52 V | 1.40 V |
| MC1 over P: fold source drain level | 0.1 V or more | P lowered by 70 to 90 mV against the first design |
| MN4 over OS with O low | in saturation at I(X) = -20 uA | to be read from the xres bench at ss, 125 C |
| Z at VREF + 0.15 V under MZP and MZPC | about 0.4 V at 125 C and 1.2 IBIAS | 0.37 V, the first design's open point (review R2) |

## Start-up

O and every bias node start from VSS. The bias tree is a chain of diodes from IBIAS with no second state. The loop has one stable state with X between the rails: the gm cell's pairs are degenerated and never reverse, and the class A stage cannot latch, since MXP is biased from VBX alone. The S2 follower and the RGC amplifiers are single-transistor stages loaded by current sources. Each corner and crossing is to be powered up from 0 V in a transient and read against Y1 - Y2 + Y3.

## Offset

No device of the offset table moves. MC1 and MC2 carry the fold branch as a cascode, whose mismatch does not reach the output current to first order. The S2 followers and the RGC amplifiers set drain voltages of the X and Z copies, which enter tracking, not the offset at X. The contributor table stays at 1.60 mV one sigma.

## After the review and the benches

The first build of this design passed every AC bench, yet its thd bench and the power-up run of `dogmid state` did not finish. A transient started from the operating point showed why: with X unloaded, X swung by 1.5 V peak to peak and O by 1.0 V at tt. The inner loop through Cc, OS, MN4, O and MXN oscillates. An AC run cannot show this, and the stability bench cuts the outer loop at the gate of M4, which leaves the inner loop closed. By hand, that loop crosses where Cc gm_XN / (C_O C_X) meets the pole of OS, gm4 / (Cc + C_OS), near 50 MHz with MN4 at 2.5 uA. With X unloaded C_X is small, so it crosses far above that pole. The same run oscillated with R_C shorted, with MXN at 0.3 or 0.5 um, with the old MXA, with 1 pF on X and with VCN at its first level. It settled with Cc on O instead of OS, and with a small capacitor Cm from O to X beside Cc on OS.

- Cm = 30 fF (3.72 um square) from O to X now stands beside Cc. It closes a local Miller loop around MXN, which is stable by itself and holds O at high frequency. The X resistance in the loop band becomes about omega (C_O + Cm) / (G gm_XN).
- With Cm the response from Y1 and Y3 rises by at most 2.2 dB above its low-frequency level at the locked corners, against the trials' 6 to 10 dB at ss without it.
- A new bench, `benches/ring.sp`, kicks X with 1 uA for 20 ns, X unloaded, and reads the peak-to-peak of X from 2 to 3 us. Its own row `ringing` allows 100 uV. The oscillating design read about 1.5 V there.
- Cc goes from 122 to 155 fF. That takes the loop from 4.54 to 3.86 MHz at ff and its margin there from 57.4 to 60.6 degrees. The X resistance does not move, and the bandwidth at ss falls from 4.39 to 3.39 MHz, further under the 5 MHz stretch row.
- VCN is lowered so that MN4 stays in saturation when O falls (`mirror_cascode_drop`, MBN twice as wide, as the plan proposed). Three times as wide gave 62 degrees of margin at ff but moved MN1 and MN2 toward triode, and the offset over 30 samples reached -8.6 mV against 6 mV. Twice as wide gives -5.8 mV over 30 samples and 57 degrees at ff, and the first level gives -5.2 mV and 50 degrees.

## Open points

- The phase margin at ff keeps 0.6 degrees over the plan's 60, and misses at the crossings of ff with 0.8 IBIAS, 1.2 IBIAS and high passives and at ss, -40 C and 1.62 V. The trade between VCN and the offset above and the one between Cc and the bandwidth bound it.
- The bandwidth at tt and ss is under the 5 MHz stretch row.
- The X side of the Z resistance at Z = VREF + 0.15 V and 1.2 IBIAS at ss is not addressed here.
