# ----------------------------------------------------------------------------
# amp.toml : partner map for the capacitance balance tests
# ----------------------------------------------------------------------------

[cell]
name = "amp"
kit  = "ihp-sg13g2"
kind = "analog"

[mirror]
axis  = "vertical"
pairs = [["BL", "BLB"], ["SA0", "SAB0"], ["S", "SB"]]
own   = ["SAEN", "SAENB", "VDD", "VSS"]
