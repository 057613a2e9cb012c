# ----------------------------------------------------------------------------
# refuse_w_max_pmos.toml : a pmos device wider than the kit allows
# ----------------------------------------------------------------------------

[cell]
name = "case_cell"
kit  = "ihp-sg13g2"
kind = "test"

[[pin]]
name      = "D"
direction = "inout"

[[pin]]
name      = "G"
direction = "input"

[[pin]]
name      = "S"
direction = "inout"

[[pin]]
name      = "VDD"
direction = "power"

[[device]]
name = "M1"
type = "pmos"
w = 10.005
l = 0.13
fingers = 1
d = "D"
g = "G"
s = "S"
b = "VDD"

[[row]]
items = ["M1"]

[[guard]]
kind      = "ring"
diffusion = "n"
net       = "VDD"
