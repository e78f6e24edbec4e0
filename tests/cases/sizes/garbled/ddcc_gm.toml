cell = "ddcc_gm"
ports = ["Y1", "Y2", "Y3", "X", "P", "N", "VBN", "VDD"
