# ----------------------------------------------------------------------------
# refuse_strap_guard.toml : a strap cell with a guard ring
# ----------------------------------------------------------------------------

[cell]
name = "strap_row"
kit  = "ihp-sg13g2"
kind = "test"

[[pin]]
name      = "VSS"
direction = "ground"

[[pin]]
name      = "VDD"
direction = "power"

[[pin]]
name      = "DN"
direction = "inout"

[[pin]]
name      = "GN"
direction = "input"

[[pin]]
name      = "SN"
direction = "inout"

[[pin]]
name      = "DP"
direction = "inout"

[[pin]]
name      = "GP"
direction = "input"

[[pin]]
name      = "SP"
direction = "inout"

[[device]]
name    = "MN"
type    = "nmos"
w       = 0.3
l       = 0.13
fingers = 1
d       = "DN"
g       = "GN"
s       = "SN"
b       = "VSS"

[[device]]
name    = "MP"
type    = "pmos"
w       = 0.15
l       = 0.13
fingers = 1
d       = "DP"
g       = "GP"
s       = "SP"
b       = "VDD"

[[row]]
items = ["MP"]

[[row]]
items = ["MN"]

[[guard]]
kind      = "ring"
diffusion = "p"
net       = "VSS"

[strap]
columns = 4
pitch   = 2.96
well    = [0.88, 2.08]
ground  = "VSS"
power   = "VDD"
