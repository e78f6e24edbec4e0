Design review table
===================

We keep the findings of the plan's review here, each with the test or run that covers it in this project. A row whose test does not exist yet says so, and the missing part stands on ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - With the quad's bodies at VSS the source followers gain 1/n and the two pairs' common modes move apart when Y2 moves, so the Y2 gain error is near 1.8%.
     - binding row gain_error_y2
     - Each of M1 to M4 sits in its own isolated p-well in one deep n-well, with its body tied to its own source.
     - Built in ``ddcc_gm``: the schematic ties each body to its source (``tests/test_netlist.py``) and signoff's LVS of ``ddcc_gm`` holds the layout to it. The gain bench measures the Y2 column at every locked corner on the schematic. The recorded run with the bodies at VSS does not exist yet.
   * - R2
     - A PMOS-side regulated cascode cannot regulate inside the Z window, so the PMOS half of Z falls to 0.4 to 2.2 Mohm.
     - binding row z_resistance
     - Long-L PMOS cascode with a fixed gate at X and Z; the regulated cascode stays on the NMOS side.
     - Built in the schematic: MXP has a cascode of 48 fingers of 5/4 um with its gate at VCX, fixed by the diode MBXC. MZP has the same cascode, whose gate MZD and MZE drive so that MZP's drain follows MXP's (second review, case 2). ``benches/zres.sp`` measures the nine points at every locked corner, and the smallest is 401 Mohm at tt, 13.1 Mohm at ss and 608 Mohm at ff (``doc/studies/ddcc_schematic.md``). At the crossing of ss with 1.2 times IBIAS it falls to 1.98 Mohm with Z at VREF + 0.15 V, where MZP and its cascode carry 49 uA in 0.37 V. That miss stands on ``signoff/pending``. The sizing test of the PMOS half does not exist, since ``dogmid size`` predicts no Z resistance.
   * - R3
     - The X resistance at 100 kHz misses 50 ohm once the real Gm, the corner and the gates on O are counted.
     - binding row x_resistance
     - I_Q = 40 uA, Cc from the real Gm with C_O, f_u of 15 MHz at tt and 12 MHz at ss.
     - ``benches/xres.sp`` at every locked corner, and ``benches/stability.py`` for the phase margin into 1 pF, a row of ``signoff/ddcc.toml`` with the plan's 60 degrees. ``tests/test_predict.py`` compares every device's current and gm at tt, and the loop's unity-gain frequency, phase margin and X resistance at 100 kHz at tt and ss, with ngspice (third review, T5), and ``test_loop_predictions_agree_with_the_benches`` holds the same loop figures to 30% of the xres and stability benches. The sizing takes Cc from the real slope of the gm cell and the gates on O. The loop reaches 2.71 MHz at tt and 1.89 MHz at ss, not the plan's 15 and 12 MHz. The xres bench gives 53.1 ohm at tt and 102.1 ohm at ss at I(X) = -20 uA, and misses at six of eight crossings, worst 153.5 ohm at ss with 0.8 times IBIAS. The phase margin is 40.8 to 49.6 degrees. All stand on ``signoff/pending``, and the loop is to be redesigned.
   * - R4
     - The offset budget left out the fold PMOS sources.
     - binding row offset
     - Contributor table with 1.26 mV one sigma and the sizes that give it.
     - ``dogmid size ddcc`` holds the contributor table to 1.76 mV at tt and at ff devices with high passives and -40 C. The row of ``signoff/ddcc_crossings.toml`` meets 6 mV there over 200 samples, worst -5.59 mV.
   * - R5
     - A voltage source on X opens the loop, so the Z and X resistance benches measured at an uncontrolled bias.
     - binding row z_resistance
     - I(X) is forced by a current source and the loop holds X.
     - ``benches/xres.sp`` and ``benches/zres.sp`` force I(X) with a current source and put no source on X. Both print X and the currents of MXN and MZN at every point. ``tests/test_benches.py`` checks at tt that MXN and MZN step by 20 uA within 1% between the three points and that X stays within 1 mV of VREF at each of them (``test_xres_points_differ_by_twenty_microamps``, ``test_zres_holds_x_and_sets_z_at_each_of_nine_points``). Across the three corners X moves by at most 0.21 mV.
   * - R6
     - NMOS switches in the trim string have megohms of on resistance at ss, and the expected current had the wrong sign.
     - stretch row sensor_error
     - Kelvin taps with a tree multiplexer into Y3, and signed currents everywhere.
     - Not built yet. The ``dogmid trim`` test does not exist yet.
   * - R7
     - The committed LEF was written by the build to its committed path, so the rebuilt check could never fail.
     - flow and CI
     - Builds write only under ``build/``, and ``make views`` copies to the committed paths.
     - The ``[[rebuilt]]`` entry for ``cells/ddcc_gm.spice`` against ``build/netlist/ddcc_gm.spice``. The test that edits a committed view in a copy does not exist yet.
   * - R8
     - Starving the Z regulated cascode's amplifier leaves rz in the gigaohms unless its bias is cut to zero.
     - planted fault
     - The patch cuts the bias to zero, and a second entry holds it against iz_ix_error.
     - ``tests/faults/starve_z_rgc.patch`` puts the gates of MZL, the amplifier's current source, at VDD, and ``signoff/ddcc.toml`` holds it against z_resistance and against iz_ix_error. We ran both rows on a clean and a patched copy at the three corners (``doc/studies/ddcc_schematic.md``). The Z resistance still holds with the fault, smallest 11.0 Mohm at ss against 13.1 Mohm clean, because MZC turns off and the PMOS cascode alone holds Z. The tracking error reaches 4148% at tt, but the clean row already misses at ss. Both entries stand on ``signoff/pending``, and the cascode was not weakened. ``tests/test_benches.py`` checks that the patch applies to the committed schematic and leaves both MZL devices with their gates at VDD.
   * - R9
     - Class A X and Z copies miss 2% tracking at 1 uA on most parts once mismatch is counted.
     - binding requirement on silicon
     - The figure is measured over 200 samples and listed while it misses.
     - The built block misses the row on mismatch samples. The calibration is not built.
   * - R10
     - Forty squares of xhigh_po_0p69 mismatch by 1.5% a pair, so many parts exceed 1% gain error.
     - binding requirement on silicon
     - R_D was first drawn as 80 squares of res_xhigh_po_2p85 (0.25% gain error sigma), and is now 480 squares of res_high_po_0p69 in 16 segments (third review, T6), at the same 164 kohm. The two resistors are interleaved with equal centroids, second moments and mean distances.
     - Built in ``ddcc_gm``: signoff's LVS of ``ddcc_gm`` holds the device type, and ``tests/test_ddcc_gm_layout.py`` recovers the interleave from the GDS. ``benches/study/gm_cell_mc.py --figure gain`` runs 100 samples of the gm cell at tt with its loop closed by a behavioural gain. The gain error from Y1 and Y2 has a sigma of 0.215%, against 0.251% with the old resistor and 0.017% with the resistors' mismatch set to zero (``doc/studies/gm_cell.md``). At 3 sigma that is 0.65% on top of the 0.59% that the gain bench gives for Y2 at ss, so a part at 3 sigma can pass 1% on silicon. The mismatch run of the whole block's gain bench does not exist yet.
   * - R11
     - At 125 C the Q8 emitter sat below the input window, and the zero-TC mix moves with the resistor corner.
     - stretch row sensor_error
     - VB = 0.45 V and every segment is the zero-TC pair.
     - Not built yet. The tsense bench and the study note do not exist yet.

``signoff/pending`` no longer lists planted faults for a short in the Z cascode, a cut spacing or a swap of Y1 and Y2, because they would test only signoff's own LVS and DRC, on which signoff has been tried.

Second review of the plan
-------------------------

The second review found six cases by reading the plan, without simulation. We ran the shortest simulation that shows each case where its part exists. The runs are named in ``doc/studies/gm_cell.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - case
     - failing case
     - held for the plan
     - fix
     - test or run that covers it
   * - 1
     - With Y1 at 1.4 V and Y2 and Y3 at 0.8 V, each pair sees 0.6 V and is fully steered, so the loop loses X.
     - yes. The plan's pair keeps 17% of its transconductance at tt and under 2% at ff (``gm_pair.sp``).
     - R_D of 164 kohm at tt, so I_B R_D is about 0.8 V. The built cell, with R_D in res_high_po whose coefficients ngspice applies, keeps at least 69% at every corner and crossing at 0.8 IBIAS (``gm_case1.sp``). Its worst point is ff with low resistors at -40 C, 0.690, and at ff, 125 C it keeps 0.80. With R_D in res_xhigh_po, which ngspice held flat, the runner that applied the card's coefficients by scaling each segment's length gave 0.44 at ff with low resistors at 125 C.
     - The study runs, and the gain bench (``benches/gain.sp``), which steps Y1 and Y2 about this point and about its mirror at every locked corner. Its crossings at 0.8 and 1.2 times IBIAS are in ``doc/studies/ddcc_schematic.md``. Two of them miss on Y2 and stand on ``signoff/pending``.
   * - 2
     - With X near the top at 1.62 V, MXP loses current that MZP still gives, so Z sources a false current.
     - not simulated, the mirrors do not exist.
     - Rule for the mirrors: MZP's drain is held at MXP's drain voltage, and the tracking bench also runs with X at VREF - 0.3 V and VREF + 0.3 V.
     - Built in the schematic: MZD and MZE drive MZP's cascode so that its drain follows MXP's. ``benches/tracking.sp`` runs every forced current with X at VREF and with Y1 taking X to VREF - 0.3 V and VREF + 0.3 V, at every locked corner. At ss, 1.62 V, with X at VREF + 0.3 V, 22.2 nA still flows into Z at I(X) = 0, and the row misses at 2.22%. On ``signoff/pending``.
   * - 3
     - Mismatch of the 40 uA class A copies is far above the 20 nA that 2% at 1 uA allows.
     - not simulated, the copies do not exist.
     - Rule: a calibration current at Z nulls the quiescent error, and the 200-sample tracking run holds 2%.
     - Not built yet. On ``signoff/pending``.
   * - 4
     - Current sources at gm/ID near 4 /V do not fit the headroom at ss, -40 C and 1.62 V.
     - yes for the input sinks. The plan's sink keeps 85% of its current at the 0.8 V input at ss_cold (``gm_sink.sp``).
     - Sinks of 8 fingers of 5/20 um at gm/ID 12.8 (``sink_choice.py``). Their 99.4% there is a knee figure against the saturation line through 0.5 and 0.7 V. Each sink carries 97.2% of IBIAS there, a loss common to the four sinks that costs no offset. The fold sources take the same rule when they are sized.
     - The study runs, and ``dogmid size ddcc``, which sets the fold sources' current per width where their bias diode leaves 0.1 V to its sink at ss, -40 C and 1.62 V. At that crossing the gain bench misses by 0.10% on Y2 (``doc/studies/ddcc_schematic.md``), which stands on ``signoff/pending``.
   * - 5
     - An expected curve that holds the part's own resistor corner hides a wrong trim code.
     - not simulated, the sensor does not exist.
     - Rule: one typical-corner target curve, used both to trim at 27 C and to invert.
     - Not built yet. On ``signoff/pending``.
   * - 6
     - DDCC offset alone puts most sensors outside the error limit, and the sensor row runs without mismatch.
     - not simulated, the sensor does not exist.
     - Rule: switches that exchange Q1 and Q8, half the difference of the two Z currents, and a mismatch run of the sensor.
     - Not built yet. On ``signoff/pending``.

Third review
------------

The third review measured the sized schematic, its benches and its code with independent decks and probes. These are its cases and what covers them here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 30

   * - id
     - failing case
     - fix
     - test or run that covers it
   * - T1
     - One of 100 fresh offset samples kept a state with R_A's inner nodes at 4.7e8 V, where the kit's xhigh_po expression turns negative, and failed the offset row.
     - Every bench finds its points through ``benches/operating_point.ctl``. It starts ``op`` from nodesets at the power-up state that ``dogmid state ddcc`` writes, checks every node of the block against the rails, restarts from a power-up ramp once, and voids the whole run where a point still fails. Each deck prints its restarts. ngspice's transient fallback is off.
     - ``tests/test_operating_point.py``: ``test_a_stray_point_restarts_from_power_up`` plants that sample's state and reads the offset of the clean run, ``test_a_node_that_stays_past_a_rail_voids_the_run``, ``test_bench_finds_its_point_through_the_guard``, ``test_guard_turns_off_the_transient_fallback_and_voids_a_failed_point``, ``test_nodesets_name_only_nets_that_every_netlist_keeps`` and ``test_state_check_at_the_rails``. The 100-sample runs at seeds 1225 and 1226 and the reruns of the crossings are in ``doc/studies/ddcc_schematic.md``. The ``[[rebuilt]]`` entries hold the committed nodesets to the netlist.
   * - T2
     - The X resistance reaches 99 ohm at ss and I(X) = -20 uA, and the loop has 41 to 47 degrees of phase margin.
     - The loop is redesigned (``doc/studies/x_follower_loop.md``): Cc from X through R_C into OS, the source of MN4, so that the loop band sees only the capacitance on O, with Cm = 30 fF from O to X to keep the inner loop stable, wider fold cascodes with bodies on their sources, and VCN lowered. The phase margin at ff holds 60 degrees by 0.6 degrees, and misses at some of ff's crossings.
     - The xres bench and the stability row at every locked corner, and both at the crossings. At ss and -20 uA the X resistance is 21.1 ohm, and the phase margin is 67.1, 73.8 and 60.6 degrees at tt, ss and ff with Cc at 155 fF. ``signoff/pending`` holds the phase margin's crossings with their figures.
   * - T3
     - 30.6 nA flows into Z at I(X) = 0 at ss, -40 C and 1.62 V.
     - The S2 followers MZD and MZE are drawn from the Z cascode's finger at its current density, so that they balance at ZP = XP with their sinks at one drain voltage, and the RGC amplifiers MXA and MZA run deep in weak inversion, so that XD sits low enough for MXL to keep saturation.
     - ``benches/tracking.sp`` at the crossings: the Z current stays under 5.2 nA at every crossing and level of X, and tracking under 0.55% (``doc/studies/ddcc_schematic.md``).
   * - T4
     - ``dogmid size`` accepted NaN and values in the wrong unit, ``dogmid predict`` accepted an empty device list and wrong field types, and the gain post script passed stale, halved and duplicated points.
     - Every spec key has a plausible range and must be finite. The prediction record is checked field by field and the netlists, corners and ngspice before anything runs. ``benches/gain.py`` checks every printed input against its plan. Each failure is one line and exit 2, with nothing written.
     - ``tests/test_size.py`` (``test_value_past_its_range_stops``, ``test_number_that_is_not_finite_stops``, ``test_folder_given_as_a_file_stops``, ``test_locked_corner_named_headroom_stops``, ``test_locked_vref_in_quotes_stops``, ``test_lut_and_size_read_the_limits_alike``, ``test_predictions_print_the_spec_load_and_x_resistance_conditions``), ``tests/test_predict.py`` (``test_load_refuses_a_bad_record``, ``test_predict_command_stops_with_one_line_and_writes_nothing``) and ``tests/test_gain_bench.py`` (``test_failure_exits_two_with_one_line``, ``test_deck_inputs_follow_the_plan``, ``test_each_planned_step_counts``).
   * - T5
     - The predictions were 57% low for the X resistance at ss and gave 87 against 45 degrees of phase margin, and seven prediction mutants survived every test.
     - The loop figures come from a small-signal network of the fold, the mirror and the output stage, read from the tables at each corner (``src/dogmid/loop.py``).
     - ``tests/test_predict.py``: ``test_every_device_and_loop_figure_agrees_with_ngspice`` holds the unity-gain frequency, phase margin and both X resistance points at tt and ss to 30% of ngspice, and the tolerance, swap and sign tests. ``tests/test_loop.py`` checks the network against a hand-worked Miller loop, its X resistance and its second pole, and the passive corners against the kit. The other mutants are caught by ``test_miller_capacitor_by_hand``, ``test_fold_mirror_offset_by_hand`` and ``test_positive_key_refuses_zero`` in ``tests/test_size.py`` and ``test_current_is_interpolated_in_its_logarithm`` in ``tests/test_lut.py``.
   * - T6
     - A power-up run of several cells at ss reached 3.6e7 V on one cell's R_A, and the same expression hides R_D's temperature coefficient.
     - R_D is drawn as 480 squares of res_high_po_0p69 in 16 segments, 164 kohm at tt as before. Its body is a plain resistor whose tc1 and tc2 ngspice applies, so R_D rises 6% at 125 C instead of being held flat. The model gap row is gone from ``signoff/pending``. The cell is 9795 um2 and passes drc, lvs, pex and rebuilt in ``signoff run signoff/ddcc.toml``.
     - ``doc/studies/gm_cell.md`` reruns the slope and case 1 at every corner and crossing, the cell's offset over 30 samples and the gain error sigma over 100 samples. ``signoff sim signoff/ddcc.toml offset --schematic --samples 100 --seed 1228 -j 2`` meets the offset row at -4.83 mV with no restart, and no run of ``doc/studies/ddcc_schematic.md`` needed a restart. The old offset bench at the T1 seed keeps every node of the new block inside the rails. We did not rebuild the test circuit of several cells that found the power-up state, so that case itself was not rerun. ``tests/test_operating_point.py`` keeps the block with res_xhigh_po as a test case for the guard.

Fourth review
-------------

The fourth review read the plan's layout and fault sections and tried each case with ``signoff extract`` of the drawn gm cell, small ngspice decks and ``make -n`` in a copy. Its cases L1 to L5 are below. Its probes of the benches, which found the benches dropping a failed point, follow them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 30

   * - id
     - failing case
     - fix
     - test, run or issue that covers it
   * - L1
     - The nodesets named every node of the block through a parameter, ``.nodeset v(xdut.xgm.ra_1)={state_scale*state29}`` among them. The extracted gm cell names the joints of R_D by their position, and ngspice stops on a parameter-valued nodeset on a missing node, so every bench run on an extracted netlist would be void.
     - ``dogmid state ddcc`` now writes nodesets only on the ports that the block drives and on the DDCC+'s own nets, without the nets inside the gm cell or a kit device and without the joints of R_C's segments. The restart carries the same nodes. The rail check no longer reads a list of names: ``benches/rails.py`` reads every node of the instance from the op's raw file. No bench reads a device by name. The top cell must keep the names of the nets that the nodesets name, by a label on each where a layout fault could lose it.
     - ``tests/test_benches.py`` runs every bench at tt on the committed schematic and on it with the gm cell that ``signoff extract`` writes, and holds the DC figures of both together (``test_every_bench_runs_on_both_netlists``, ``test_dc_figures_agree_on_both_netlists``, ``test_gain_errors_agree_on_both_netlists``, ``test_rail_check_reads_the_nets_that_the_extraction_names_by_position``). ``test_a_netlist_without_a_net_that_the_nodesets_name_stops_the_run`` shows that such a netlist stops ngspice with a message that names the net. ``tests/test_operating_point.py``: ``test_nodesets_name_only_nets_that_every_netlist_keeps``. The labels of the top cell are for the issue that draws it (the DDCC+ layout, part 2).
   * - L2
     - A circuit fault that patches a spec and rebuilds only ``build/`` leaves ``cells/*.spice``, which signoff simulates, unchanged.
     - The unbalance_quad entry builds with ``make build views``, which remakes the committed schematics. The other circuit faults patch ``cells/ddcc.spice`` itself and have no build.
     - The faults check of ``signoff run signoff/ddcc.toml``, in which unbalance_quad turns the offset row's schematic item from pass to fail, -5.78 mV clean and 9.75 mV faulted (``doc/studies/ddcc_schematic.md``). The swap of Y1 and Y2 comes with the top cell's issue.
   * - L3
     - The quad could not be unbalanced: a width for M1 alone was refused, and every island was drawn from the first device.
     - A device of the quad may carry its own ``w``, which the schematic writes and the layout draws, each island sized for the widest device.
     - ``tests/test_sizes.py``, ``tests/test_quad.py`` and ``tests/test_ddcc_gm_layout.py`` hold a 5.5 um M1 in the schematic and in the GDS, with the other devices unchanged. ``tests/test_unbalance_quad.py`` applies the fault's patch to a copy.
   * - L4
     - With a stub top cell, ``make -n`` after an edit of ``specs/ddcc_gm.toml`` called ``build/gds/ddcc.gds`` up to date.
     - Not built here, since the top cell has no layout rule yet.
     - The Makefile test of the first layout issue (the DDCC+ layout, part 1).
   * - L5
     - The extracted gm cell holds about 75 fF between neighbouring source nets, across R_D, which puts a zero near 13 MHz in each pair's Gm and moves the phase margin.
     - Not built here. The loop network of ``dogmid size`` and ``dogmid predict`` is to take this capacitance from the extracted gm cell.
     - With the extracted gm cell the stability bench reads 78.0 degrees at tt and I(X) = -20 uA against 67.1 on the schematic, and the bandwidth from Y3 rises from 5.38 to 7.35 MHz with 3.1 dB of peaking (``doc/studies/ddcc_schematic.md``). The post-layout study and the prediction against the extracted run are for the DDCC+ layout, part 2.

.. list-table:: Probes of the benches
   :header-rows: 1
   :widths: 36 30 34

   * - what the probe showed
     - fix
     - test that covers it
   * - A point whose op left the rails after its restart dropped out, and the row was judged on the points left. The stability command exited 0 with a void point.
     - ``benches/operating_point.ctl`` ends the run with ``quit 1`` on such a point, so signoff voids the whole run. The stability command exits 2 on a failed run and on any count of margins but three.
     - ``tests/test_benches.py``: ``test_xres_voids_its_run_when_one_point_strays`` and ``test_stability_exits_when_one_point_strays``, with the patch ``tests/faults/rail_trap.patch``, whose node leaves the rails only at I(X) = -20 uA, and ``test_stability_wants_a_margin_at_each_point``. ``tests/test_operating_point.py``: ``test_a_node_that_stays_past_a_rail_voids_the_run``.
   * - The rail check passed nodes that the netlist lacked, since ngspice only warns on a missing vector in ``if``.
     - The check reads the op's raw file and judges every node whose name lies inside the instance xdut, device nodes among them, and a check that cannot read the file voids the run.
     - ``tests/test_operating_point.py``: ``test_rail_check_at_each_rail``, ``test_rail_check_reads_every_node_of_the_block``, ``test_rail_check_refuses_a_missing_or_garbled_raw_file``, ``test_a_failed_check_voids_the_run``. The trap's node carries a position name that no list holds.
   * - A failed op was taken as a point, with the vectors that the last op left.
     - A failed op makes no plot, so the guard counts the plots around ``op`` and treats a failed op as a stray point.
     - ``tests/test_benches.py``: ``test_xres_voids_its_run_on_an_operating_point_that_fails``, with I(X) forced to 1 kA.
   * - ``dogmid state`` took a power-up run that stopped at 4 us.
     - The run must reach its 500 us with VDD at 1.8 V.
     - ``tests/test_operating_point.py``: ``test_power_up_run_must_reach_its_end`` and ``test_state_refuses_a_power_up_run_that_stopped_early``.
   * - ``dogmid predict`` measured one finger of each device and multiplied it by the record's count, so it did not see a missing finger.
     - The deck prints every finger, the parse adds them, and a netlist whose finger count differs from the record stops predict before any run.
     - ``tests/test_predict.py``: ``test_netlist_short_of_a_finger_stops``, ``test_parse_sums_fingers_that_differ``, ``test_predict_command_stops_on_a_missing_finger_before_any_run``.
   * - The locked limits were read with a negative or zero supply, a temperature below absolute zero, a vref of nan or a string, and params that were no table.
     - ``dogmid.inputs.locked_limits`` refuses each. ``signoff validate`` accepts the supplies and the temperature, which stands on ``signoff/pending`` as a ``tool:`` row.
     - ``tests/test_inputs.py``: ``test_garbled_corner_stops_with_one_error`` and ``test_bounds_accept_inside_and_refuse_past``.

Fifth review
------------

One reviewer read only the specification and the first version of ``doc/studies/x_follower_loop.md``, and checked each case with small ngspice runs of single devices and a linear model. We checked each finding against the built block with the benches named here. The figures of the built block are in ``doc/studies/ddcc_schematic.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 30

   * - id
     - failing case
     - fix
     - test or run that covers it
   * - F1
     - At ss, -40 C and 1.62 V the reviewer's single-device runs put XD at 0.648 V and MXC's gate at 1.59 V at 40 uA, so MXL would leave saturation as in the first design.
     - None. In the whole block, with MXC's source at XD and its body at VSS as drawn, a trial at that crossing read XD at 0.62 V and XG at 1.39 V with X at VREF, and the Z current stayed under 4.4 nA at every level of X.
     - The tracking bench at the crossing, ``signoff sim signoff/ddcc.toml tracking --schematic --corner ss --at temp=-40``. The run of the final block is listed in ``doc/studies/ddcc_schematic.md``.
   * - F2
     - With X at VREF + 0.3 V and VDD at 1.62 V, MXP and MXPC share 0.22 V.
     - None in the output stage. The plan lets MXPC leave saturation there, since the loop holds X, and the gain bench steps each Y to VREF + 0.3 V.
     - The gain rows at ss, which hold (0.77% on Y2 at worst in ``signoff run signoff/ddcc.toml``).
   * - F3
     - The wider fold cascodes with bodies on their sources have less conductance at P and more capacitance than the first ones, so they need not raise the pole on P and N.
     - Kept. The body tie gives the fold sources 88 to 109 mV more headroom, as the reviewer also found. A trial with the cascodes twice as wide again raised the margin but peaked by 12 dB from Y1 at ss.
     - The stability row at each corner.
   * - F4
     - The inner loop through Cc, R_C, OS, MN4, O and MXN is not checked with X unloaded, where the reviewer's linear model peaks by 17 to 33 dB.
     - The case was real. The first build oscillated with X unloaded, by 1.5 V at X, although every AC bench passed. Cm = 30 fF from O to X keeps the loop stable (``doc/studies/x_follower_loop.md``).
     - ``benches/ring.sp`` kicks X unloaded and reads the ringing, and its row ``ringing`` allows 100 uV at every corner. ``tests/test_benches.py`` holds the bench against a copy with Cm removed, where it must fail.
   * - F5
     - The note's unity-gain figure and MXN's gm at ss were taken at -40 C, not at the locked ss corner of 125 C.
     - The note's hand figures are marked as such, and the prediction of ``dogmid size`` is held to the benches at tt and ss.
     - ``tests/test_predict.py``, ``test_loop_predictions_agree_with_the_benches``.
   * - F6
     - The offset budget has no line for a systematic offset, and a 30-sample 3 sigma estimate reads above 6 mV now and then.
     - The offset row is the mean plus and minus 3 sigma of the samples, so a systematic offset is in the figure. The contributor table is unchanged at 1.60 mV.
     - The offset row over 30 samples and the 100-sample run at seed 1227, in ``doc/studies/ddcc_schematic.md``. Lowering VCN further than MBN twice as wide gave -8.6 mV over 30 samples, so that lever is closed.
   * - F7
     - Z at VREF + 0.15 V leaves 0.37 V for MZP and MZPC at 1.62 V, against about 0.4 V at 125 C and 1.2 IBIAS.
     - Open, as in review R2. The locked ss corner holds.
     - The zres bench at ss and 1.2 IBIAS, a crossing on ``signoff/pending``.
   * - F8
     - Start-up from 0 V had not been run.
     - None needed if the runs reach the right state.
     - The power-up runs of ``doc/studies/ddcc_schematic.md``.
