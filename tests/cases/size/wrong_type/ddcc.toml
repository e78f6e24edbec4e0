# Sizing intent of the DDCC+. `dogmid size ddcc --spec specs/ddcc.toml` derives every width from these choices and the
# gm/ID tables in build/lut. Currents are in uA, voltages in V, lengths in um, capacitances in pF and frequencies
# in MHz.
cell = "ddcc"
ports = ["Y1", "Y2", "Y3", "X", "Z", "IBIAS", "VDD", "VSS"]
limits = "signoff/ddcc.limits.toml"
gm_cell = "specs/ddcc_gm.toml"
tables = "build/lut"

# OPERATING POINT
vref = 1.1
ibias = "5 uA"
load = 1.0
# The locked offset row bounds mean +- 3 sigma of 30 samples by 6 mV. A 30-sample sigma spreads about 13%, so the
# contributor table must give 1.7 mV or less.
offset_limit = 6.0
offset_sigma = 1.7
supply_limit = 150.0
# res_high_po_0p69 per square at tt, heads included: 10.27 kohm for a segment of 30 squares in benches/study/res_temp.sp.
sheet_resistance = 342.5

[devices]
nmos = "nfet_01v8"
pmos = "pfet_01v8"

# The worst headroom is ss devices at -40 C and 1.62 V (review case 4), a crossing rather than a locked corner.
[headroom]
process = "ss"
temp = -40.0
vdd = 1.62

# OFFSET CROSSING
[offset]
name = "ff_highpass"
process = "ff"
temp = -40.0
sheet_resistance = 385.2

# BIAS TREE
# IBIAS enters a diode of eight fingers like one input sink, so each sink finger carries IBIAS / 8.
[bias]
finger_w = 10.0
finger_l = 20.0
diode_fingers = 8

# FOLD AND GAIN STAGE
[fold]
branch = 2.5
finger_w = 5.0
source_l = 20.0
# The bias diode of the PMOS sources sits this far above VSS at the headroom corner, which sets their gm/ID.
source_sink_vds = 0.1
source_vsd = 0.45
source_diode = 1.25
cascode_l = 1.0
cascode_gm_id = 14.0
cascode_vds = 0.6
cascode_diode = 0.625
mirror_l = 20.0
mirror_gm_id = 5.0
mirror_vds = 0.4
mirror_cascode_l = 1.0
mirror_cascode_gm_id = 18.0
mirror_cascode_diode = 1.25
mirror_cascode_drop = 0.2
# Stack counts are searched up to this many series devices for the least gate area that meets offset_sigma.
stack_limit = 4

# X FOLLOWER AND Z COPIES
[output]
quiescent = 40.0
finger_w = 5.0
sink_l = 0.5
sink_gm_id = 15.0
sink_vds = 0.6
sink_cascode_l = 0.5
regulator = 2.5
regulator_l = 1.0
regulator_gm_id = 15.0
source_l = 2.0
source_gm_id = 10.0
source_vsd = 0.2
source_diode = 2.5
cascode_l = 4.0
cascode_gm_id = 12.0
cascode_vds = 0.3
cascode_diode = 0.625
follower = 0.625
follower_stack_limit = 4

# LOOP
# Unity-gain frequency at the ss corner into the load. The fold mirror's pole lies far below it, so the loop's
# transconductance there is half the gm cell's slope.
[loop]
unity_gain = 3.0
damping_squares = 90.0
output_miller = 0.03
resistance_frequency = 0.1
resistance_current = 20.0
