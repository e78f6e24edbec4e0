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
     - Built in ``ddcc_gm``: the schematic ties each body to its source (``tests/test_netlist.py``) and signoff's LVS of ``ddcc_gm`` holds the layout to it. The gain bench does not exist yet.
   * - R2
     - A PMOS-side regulated cascode cannot regulate inside the Z window, so the PMOS half of Z falls to 0.4 to 2.2 Mohm.
     - binding row z_resistance
     - Long-L PMOS cascode with a fixed gate at X and Z; the regulated cascode stays on the NMOS side.
     - Not built yet. The zres bench and the sizing test of the PMOS half do not exist yet.
   * - R3
     - The X resistance at 100 kHz misses 50 ohm once the real Gm, the corner and the gates on O are counted.
     - binding row x_resistance
     - I_Q = 40 uA, Cc from the real Gm with C_O, f_u of 15 MHz at tt and 12 MHz at ss.
     - Prediction part: ``tests/test_predict.py`` and ``dogmid predict`` compare every device's current and gm and the loop's unity-gain frequency with an ngspice run at tt (2.72 MHz against 3.08 MHz predicted). The sizing takes Cc from the real slope of the gm cell and the gates on O, and predicts 63 ohm at ss and I(X) = -20 uA, over the limit. The unity-gain frequency is 2.7 MHz at ss, not the plan's 12 MHz, because the offset puts 15600 um2 of gate on the fold. The xres bench and its rx prediction test do not exist yet. The IBIAS crossings of the gain and supply benches are in ``doc/studies/ddcc_schematic.md``.
   * - R4
     - The offset budget left out the fold PMOS sources.
     - binding row offset
     - Contributor table with 1.26 mV one sigma and the sizes that give it.
     - ``dogmid size ddcc`` redoes the table with the built gm cell and the fold, and gives 1.59 mV one sigma with stacked fold sources of 7800 um2 each (``build/ddcc/predictions.md``). The offset row of ``signoff run signoff/ddcc.toml`` meets it on the schematic at -5.61 mV, mean - 3 sigma of 30 samples, with a sigma of 1.76 mV. The comparison with a 200-sample run does not exist yet.
   * - R5
     - A voltage source on X opens the loop, so the Z and X resistance benches measured at an uncontrolled bias.
     - binding row z_resistance
     - I(X) is forced by a current source and the loop holds X.
     - Not built yet. The zres and xres benches do not exist yet.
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
     - Not built yet. The two fault entries do not exist yet.
   * - R9
     - Class A X and Z copies miss 2% tracking at 1 uA on most parts once mismatch is counted.
     - binding requirement on silicon
     - The figure is measured over 200 samples and listed while it misses.
     - Not built yet. The mismatch characterisation does not exist yet.
   * - R10
     - Forty squares of xhigh_po_0p69 mismatch by 1.5% a pair, so many parts exceed 1% gain error.
     - binding requirement on silicon
     - R_D is drawn in res_xhigh_po_2p85 and the two resistors are interleaved. R_D is now 80 squares for case 1 of the second review.
     - Built in ``ddcc_gm``: signoff's LVS of ``ddcc_gm`` holds the device type. The mismatch run of the gain bench does not exist yet.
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
     - R_D of 80 squares, so I_B R_D is about 0.8 V. The built cell keeps at least 69% at every corner and at 0.8 IBIAS (``gm_case1.sp``). That figure holds R_D flat over temperature, as ngspice does, and its worst point is ff with low resistors at -40 C. With the model card's tc1 and tc2 applied by scaling each segment's length, the cell keeps 0.44 at ff with low resistors at 125 C and 0.64 at the kit's ss at 125 C, both at 0.8 IBIAS (``gm_tempco.py``). The study's ss and ff carry high and low resistors, and the kit's sections carry typical ones.
     - The study runs, and the gain bench (``benches/gain.sp``), which steps Y1 and Y2 about this point and about its mirror at every locked corner. Its crossings at 0.8 and 1.2 times IBIAS are in ``doc/studies/ddcc_schematic.md``. One of them landed on a false solver state and stands on ``signoff/pending``.
   * - 2
     - With X near the top at 1.62 V, MXP loses current that MZP still gives, so Z sources a false current.
     - not simulated, the mirrors do not exist.
     - Rule for the mirrors: MZP's drain is held at MXP's drain voltage, and the tracking bench also runs with X at VREF - 0.3 V and VREF + 0.3 V.
     - Built in the schematic: MZD and MZE drive MZP's cascode so that its drain follows MXP's. The tracking bench does not exist yet. On ``signoff/pending``.
   * - 3
     - Mismatch of the 40 uA class A copies is far above the 20 nA that 2% at 1 uA allows.
     - not simulated, the copies do not exist.
     - Rule: a calibration current at Z nulls the quiescent error, and the 200-sample tracking run holds 2%.
     - Not built yet. On ``signoff/pending``.
   * - 4
     - Current sources at gm/ID near 4 /V do not fit the headroom at ss, -40 C and 1.62 V.
     - yes for the input sinks. The plan's sink keeps 85% of its current at the 0.8 V input at ss_cold (``gm_sink.sp``).
     - Sinks of 8 fingers of 5/20 um at gm/ID 12.8 (``sink_choice.py``). Their 99.4% there is a knee figure against the saturation line through 0.5 and 0.7 V. Each sink carries 97.2% of IBIAS there, a loss common to the four sinks that costs no offset. The fold sources take the same rule when they are sized.
     - The study runs, and ``dogmid size ddcc``, which sets the fold sources' current per width where their bias diode leaves 0.1 V to its sink at ss, -40 C and 1.62 V. At that crossing the gain bench misses by 0.19% on Y2 (``doc/studies/ddcc_schematic.md``), which stands on ``signoff/pending``.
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
