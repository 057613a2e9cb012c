# ----------------------------------------------------------------------------
# refuse_w_negative.toml : a negative width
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
name      = "VSS"
direction = "ground"

[[device]]
name = "M1"
type = "nmos"
w = -1.0
l = 0.13
fingers = 1
d = "D"
g = "G"
s = "S"
b = "VSS"

[[row]]
items = ["M1"]

[[guard]]
kind      = "ring"
diffusion = "p"
net       = "VSS"
