# ----------------------------------------------------------------------------
# refuse_net_zero.toml : a ground net named 0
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
name      = "0"
direction = "ground"

[[device]]
name = "M1"
type = "nmos"
w = 1.0
l = 0.13
fingers = 1
d = "D"
g = "G"
s = "S"
b = "0"

[[row]]
items = ["M1"]

[[guard]]
kind      = "ring"
diffusion = "p"
net       = "0"
