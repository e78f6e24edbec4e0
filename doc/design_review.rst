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
     - Not built yet. The xres bench, the prediction test of f_u and rx and the IBIAS crossing runs do not exist yet.
   * - R4
     - The offset budget left out the fold PMOS sources.
     - binding row offset
     - Contributor table with 1.26 mV one sigma and the sizes that give it.
     - Not built yet. The offset bench and the sizing report's table do not exist yet. The sinks in ``ddcc_gm`` are drawn at the planned area.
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
     - R_D is drawn in res_xhigh_po_2p85 and the two resistors are interleaved.
     - Built in ``ddcc_gm``: signoff's LVS of ``ddcc_gm`` holds the device type. The mismatch run of the gain bench does not exist yet.
   * - R11
     - At 125 C the Q8 emitter sat below the input window, and the zero-TC mix moves with the resistor corner.
     - stretch row sensor_error
     - VB = 0.45 V and every segment is the zero-TC pair.
     - Not built yet. The tsense bench and the study note do not exist yet.
