# dogmid

dogmid goes from a specification file to sized, laid-out and signed-off analog blocks on SKY130. The first block is the DDCC+ (differential difference current conveyor) of "A New CMOS Structure for the Differential Difference Current Conveyor" by Ibrahim and Kuntman, at one 1.8 V supply. The proving block is a PTAT temperature sensor front end built around it.

The DDCC+ obeys V(X) = V(Y1) - V(Y2) + V(Y3) and I(Z) = +I(X), with its signals held about VREF = 1.1 V. We build it from the kit's nfet_01v8, pfet_01v8, res_high_po_0p69 and cap_mim_m3_1 only, drawn with our own gdstk primitives.

## What is built

| cell | what it is | state |
|---|---|---|
| `ddcc_gm` | linearised transconductor: input quad M1 to M4 in isolated p-wells, sinks MB1 to MB4, two degeneration resistors | schematic and layout, judged by drc, lvs and pex |
| `ddcc` | the DDCC+: the gm cell, a folded gain stage, a class A X follower, Z copies and the bias tree | schematic sized by `dogmid size ddcc`, measured by the nine benches below; no layout |
| `tsense` | the sensor front end | not built |

What is not built or not met stands on `signoff/pending`, each item with its reason. No release is cut while it holds a row.

## Ports of ddcc_gm

| port | description |
|---|---|
| Y1, Y2, Y3 | gates of M1, M2, M3 |
| X | gate of M4, fed back from the X follower |
| P | drains of M1 and M3 |
| N | drains of M2 and M4 |
| VBN | gate bias of the four sinks |
| VDD | tie of the deep n-well |
| VSS | ground and substrate |

## Sizes of ddcc_gm

The sizes live in `specs/ddcc_gm.toml`, and both the schematic and the layout are drawn from that file. It holds groups of devices, each with its model, its sizes and the nets of every device, and the cell's own options such as the sink rows.

| devices | what | size |
|---|---|---|
| M1 to M4 | input quad, each in its own isolated p-well | 8 fingers of W/L = 10/2 um, 160 um2 a device |
| MB1 to MB4 | 5 uA sinks, common centroid in 8 rows of two units | 8 fingers of W/L = 10/20 um, 1600 um2 a device |
| RA, RB | degeneration R_D, interleaved | 480 squares of res_high_po_0p69 in 16 segments |

## Layout of ddcc_gm

The cell is 168.1 x 96.7 um, 16260 um2 in signoff's run. The sinks stand at the left, a routing channel holds the met3 trunks of VBN and the four source nets, and a column at the right holds the resistors under the quad.

- The sinks lie in 8 rows of two units, each row on one diffusion between two dummy fingers of 1 um tied to VSS, with a p tap under every source bar. Every device has four units, one in each of four rows, all at a row end, with the same centroid and spread as the others.
- RA and RB share one row of 32 segments in the order ABAABBABBABABBAABABBAABAABABAABB, in which both have the same centroid, second moment and mean distance from the centre. No three segments of one resistor stand side by side. The resistor primitive also draws res_xhigh_po_2p85, the first builds' R_D, which differs in width and implant.
- The quad keeps its eight isolated p-wells in one deep n-well, with a VSS p-tap ring round the well.
- Every pin lies on the top edge, in the order VBN, Y1, Y2, Y3, X, VSS, P, N, VDD. The VSS pin and a VSS bus level shield the outputs from the inputs. The sinks are taller than the column, so the pins rise above the sinks' top row, and the VBN trunk reaches every row.
- VSS straps join the rings of the three blocks, and a prBoundary covers the cell.

The sinks and R_D differ from the plan's, for cases 1 and 4 of the second review, and the sinks and the quad are sized for the offset at the cold crossings. `doc/studies/gm_cell.md` gives the runs behind them, from the decks in `benches/study/`, and `doc/design_review.rst` keeps the reviews' cases.

## Commands

On a fresh machine of the `chip` kind, from a clone of this repository:

    make            # sets up .venv, builds every layout and netlist, runs signoff on signoff/ddcc.toml and signoff/ddcc_crossings.toml
    make check      # the tests: pytest, the build, and signoff on all three configurations

`.ci/run` installs what these need and calls `make check`.

Other steps are `make build` (netlists and GDS into `build/`, the DDCC+ schematic through `dogmid size`, the benches' nodesets through `dogmid state`), `make views` (copies the built netlists to their committed paths in `cells/` and the nodesets to `benches/`), `make lut` (the device tables) and `make pending`. `dogmid draw CELL` writes `build/gds/CELL.gds` and `dogmid netlist CELL` writes `build/netlist/CELL.spice`, both from `specs/CELL.toml`. Each cell is one module in `src/dogmid/cells/` that holds its own checks, schematic and layout, and `dogmid cells` and the Makefile list the cells from that folder. A sizes file that the layout cannot draw stops either command with one error and nothing written.

## The DDCC+ schematic

`specs/ddcc.toml` holds the sizing intent: VREF, IBIAS, the branch currents, each device's gm/ID or the headroom it is set from, the lengths, the loop's unity-gain frequency and the 1 pF load. One command turns it into sizes:

    dogmid size ddcc --spec specs/ddcc.toml

It loads each corner's table once, derives every width from its current, gm/ID and length, and writes `build/ddcc/sizes.json`, the schematic `build/netlist/ddcc.spice` and a prediction table `build/ddcc/predictions.md`. The table gives the current and gm of every device, the loop's unity-gain frequency and phase margin, the X resistance, the supply current at 1.0 and 1.2 times IBIAS, the offset contributors and the gate area. The offset contributors stand at tt and at the crossing of the spec's `[offset]` section, ff devices with high passives at -40 C, and the fold's stacks are searched for the least gate area that holds `offset_sigma` at the worse of the two. A missing, garbled or contradicting spec file, an unknown device, a missing table and a kit that is not under `PDK_ROOT` each stop it with one error and nothing written. `make views` copies the schematic to `cells/ddcc.spice`.

| port | description |
|---|---|
| Y1, Y2, Y3 | inputs, V(X) = V(Y1) - V(Y2) + V(Y3) |
| X | low-impedance output and current input |
| Z | current output, I(Z) = I(X) |
| IBIAS | 5 uA sunk by the block |
| VDD, VSS | supply and ground |

`dogmid predict` runs the sized netlist in ngspice at tt and at ss. It lists every device's current and gm at tt, and at both corners the loop's unity-gain frequency and phase margin into the load and the X resistance at the spec's frequency and forced currents, beside their predictions. The predicted loop figures come from a small-signal network of the fold, the mirror and the output stage, read from the device tables at each corner.

## Benches of the DDCC+

Each bench is a `[[bench]]` of `signoff/ddcc.toml`, and `signoff run` measures every row on the schematic at the three locked corners until the block has a layout. A bench that forces I(X) does so with a current source, so the loop holds X and no voltage source sits on it.

| bench | row | what it does |
|---|---|---|
| `gain.sp` with `gain.py` | gain_error_y1, _y2, _y3 | each Y stepped alone, and case 1 of the second review with steps about it. The gain error is the change of X over a step of the input between two points inside the window, a large-signal gain. The small-signal gain at one bias point near the window's ends, from Y2 in particular, is further from unity and is not held to 1%. |
| `offset.sp` | offset | V(X) - VREF with every Y at VREF, over 30 samples |
| `supply.sp` | supply_current | I(VDD) plus IBIAS, at IBIAS and 1.2 times |
| `xres.sp` | x_resistance | I(X) forced to -20, 0 and +20 uA, the largest abs(V(X)) for 1 A into X from 10 Hz to 100 kHz. It prints X at each point |
| `zres.sp` | z_resistance | the same three currents, Z at VREF - 0.15, VREF and VREF + 0.15 V, and rz from a step of 10 mV either side |
| `tracking.sp` | iz_ix_error | I(Z)/I(X) at +-1 to +-20 uA with Z at VREF, and with Y1 moving X to VREF - 0.3 V and VREF + 0.3 V (second review, case 2). It also prints the Z current at I(X) = 0 |
| `bw.sp` | bandwidth (stretch) | the -3 dB point from each Y into 1 pF at X. It also prints how far the response rises above its low-frequency level (`peak_db`) |
| `thd.sp` | thd (stretch) | 0.4 Vpp at 10 kHz on Y1, and harmonics 2 to 9 against the fundamental from one transform of five periods, as ngspice's fourier counts the first nine |
| `stability.py` with `stability.sp` | phase_margin (our own row, 60 degrees) | the loop gain into 1 pF at the three forced currents, with the loop cut at the gate of M4 in a copy of signoff's netlist |
| `ring.sp` | ringing (our own row, 100 uV) | X unloaded, a kick of 1 uA for 20 ns into X, and the peak-to-peak of X from 2 to 3 us after it |

`doc/studies/ddcc_schematic.md` gives their figures, the crossings, the faults and the offset budget. The phase margin row is the plan's budget, which the locked table does not hold, so it lives in `signoff/ddcc.toml`. So does the ringing row. The loop through the compensation capacitor Cc, OS, MN4, O and MXN stays closed when the stability bench cuts the outer loop, and an AC run cannot show that a loop oscillates, so a transient must show that X settles (doc/studies/x_follower_loop.md).

The locked offset row runs at tt. `signoff/ddcc_crossings.toml` runs the same offset bench over 200 mismatch samples at ff devices with high passives and at ss devices, both at -40 C, where the sinks' share of the offset is largest. Corners in `signoff/ddcc.toml` would apply to every locked row, and a row's `at` cannot set the passives, so the crossings have a configuration of their own, with the locked row's limit.

The stability bench is a command because ngspice cannot open a loop inside a subcircuit. It reads the netlist that signoff hands it and moves the gates on X that belong to the transconductor to a new port, with the same cut as `dogmid predict`. It finds them through the gm cell's instance on the schematic and among the renumbered devices of an extracted netlist alike, and stops unless their width adds up to M4's in `specs/ddcc_gm.toml`. A 0 V source with the test signal sits between X and that port, which keeps the loop's DC point. The command exits 2 on a failed run and unless it has a margin at each of the three points. It runs in `.venv`, which `make setup` builds.

Once the block is laid out, signoff runs every bench on the netlist that it extracts, which renumbers the devices and names some nets by their position. So no bench reads a device by name, and the nodesets name only nets that the extraction keeps. `tests/test_benches.py` runs every bench at tt on the committed schematic and on it with the gm cell that `signoff extract signoff/ddcc.toml ddcc_gm` writes, and holds the DC figures of the two together.

## Operating points of the benches

Every bench of the block finds its points through `benches/operating_point.ctl`, so that no run keeps a state outside the rails.

| file | what it holds |
|---|---|
| `benches/ddcc_state.inc` | a nodeset at its value after a power-up run at tt on each port that the block drives and each net of the DDCC+ itself, written by `dogmid state ddcc`. Nets inside the gm cell or a kit device and the joints of R_C's segments have none, since an extracted netlist renames them |
| `benches/ddcc_nodes.ctl` | the same nodes as a list, through which a restart carries its state, written by the same command |
| `benches/operating_point.ctl` | `op` from the nodesets, a check of every node of the block against VSS - 0.1 V and VDD + 0.1 V, and one restart from a power-up ramp |
| `benches/rails.py` | the check itself, which reads every node inside the instance xdut, device nodes among them, from the op's raw file, whatever its name. It runs under the `python3` on PATH with the project's raw reader, so that Python needs NumPy, which `.ci/run` installs where it is missing |

A failed op counts as a point that left the rails. A point that fails after its restart voids the whole run with `quit 1`, so that no row is judged on the points left. Each deck prints `restarts`, the number of restarts of its run. ngspice's own transient fallback is off. `make views` copies the two written files next to the netlists, and signoff's `[[rebuilt]]` check holds them to the schematic. The top cell must keep the names of the nets that the nodesets name, since ngspice stops on a parameter-valued nodeset on a missing node.

## Device tables

Sizing by gm/ID reads tables of the kit's devices, which one command makes:

    dogmid lut nfet_01v8 pfet_01v8 --corners tt,ss,ff

`make lut` also runs `dogmid lut nfet_01v8 pfet_01v8 --corners ss --temp -40`, the worst headroom that `dogmid size` reads. Each corner is one ngspice process with one thread, in its own folder under `build/lut/run/`, so the models load once a corner. The corners run side by side, one a core, and the command prints each corner's progress. A locked corner of `signoff/ddcc.limits.toml` runs at its own temperature (tt at 27 C, ss at 125 C, ff at -40 C), another section of the kit at 27 C, and `--temp` sets one temperature for all of them and adds it to the file name, as in `nfet_01v8_tt_90C.npz`.

Every length is an instance of the same deck, at a finger width of 5 um, since the models are binned by width. The 10 um fingers of the quad, the input sinks and the bias tree's NMOS fall in the next bin. `dogmid predict` holds the bias tree's currents and gm to ngspice's, and the quad and the sinks only through the loop's figures.

| axis | values |
|---|---|
| L | 0.15, 0.25, 0.5, 1, 2, 4, 8, 16 and 20 um |
| VGS | 0 to 1.8 V in 10 mV steps |
| VDS | 25 mV to 1.8 V in 25 mV steps |
| VSB | 0, 0.2, 0.4 and 0.6 V |

Voltages are in the device's own frame, so a PMOS table has positive VGS, VDS and VSB too. Each table, `build/lut/DEVICE_CORNER.npz`, holds id, gm, gds, gmb, cgg, cgs and cgd per um of width, vth, and ft = gm/(2 pi cgg), with the axes, the corner, its temperature and the kit version read from the kit's `nodeinfo.json`. Tables are never committed. The command writes them only when every corner has finished, and an unknown device or corner, an unreadable kit or a failed ngspice run stops it with one error and no table.

`dogmid.lut.Table` answers the questions that sizing asks. It interpolates along VGS, VDS and VSB, linearly or in the logarithm for quantities that rise exponentially, and only at a swept length. A point outside the swept range is an error, never an extrapolation.

| call | answer |
|---|---|
| `Table.load(path)` | the table, or an error that names a missing, garbled or truncated file |
| `at(quantity, l, vgs, vds, vsb)` | one quantity at one bias |
| `bias(gm_id, l, vds, vsb)` | VGS and every quantity where gm/ID equals `gm_id` |
| `current_density(gm_id, l, vds, vsb)` | ID per um of width, in A/um |
| `intrinsic_gain(...)`, `transit_frequency(...)`, `gate_voltage(...)` | gm/gds, ft and VGS at that gm/ID |

The kit's pfet_01v8 has a small hump in gm/ID near threshold at some corners (ff at -40 C among them), so one gm/ID can occur at two gate voltages. `bias` takes the higher one, which is the branch that sizing works on.

The tests compare each table at three points a device and corner, and at one gm/ID bias, with a separate ngspice operating-point run of a single device, within 5%. `doc/benchmarks.md` gives the time of the command, and of the same sweep with one model load a length.

## Sign-off

The project needs the machine's `signoff` command, which judges what we build: DRC in the kit's KLayout deck and Magic's full rules, LVS through Magic and netgen, extraction, and the specification's rows over corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`. The specification is the locked `signoff/ddcc.limits.toml` and `signoff/tsense.limits.toml`, copies of the shared lock that `signoff run` compares.

## Packages

Python 3.11 with gdstk, numpy and pytest from PyPI, installed into `.venv` by `make setup`. The EDA tools (ngspice, Magic, netgen, KLayout) and the SKY130 kit under `PDK_ROOT` come with the machine.
