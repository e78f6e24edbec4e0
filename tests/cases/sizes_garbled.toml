cell = "ddcc_gm"
ports = ["Y1", "Y2"
[quad]
