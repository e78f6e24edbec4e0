cell = "ddcc_gm"
ports = ["Y1", "Y2", "Y3", "X", "P", "N", "VBN", "VDD", "VSS"]

[quad]
model = "nfet_01v8"
w = 5.0
l = 1.0
fingers = 16
islands = 2
dummies = 1
well = "VDD"
devices = [
    {name = "M1", gate = "Y1", drain = "P", source = "S1"},
    {name = "M2", gate = "Y2", drain = "N", source = "S2"},
    {name = "M3", gate = "Y3", drain = "P", source = "S3"},
    {name = "M4", gate = "X", drain = "N", source = "S4"},
]

[sinks]
model = "nfet_01v8"
w = 5.0
l = 20.0
fingers = 8
rows = 8
dummy_l = 1.0
gate = "VBN"
source = "VSS"
devices = [
    {name = "MB1", drain = "S1"},
    {name = "MB2", drain = "S2"},
    {name = "MB3", drain = "S3"},
    {name = "MB4", drain = "S4"},
]

[degeneration]
model = "res_xhigh_po_2p85"
squares = 81
segments = 8
body = "VSS"
devices = [
    {name = "RA", ends = ["S1", "S2"]},
    {name = "RB", ends = ["S3", "S4"]},
]
