# ----------------------------------------------------------------------------
# refuse_plain_centre.toml : a cell without a mirror that centres its pair
# ----------------------------------------------------------------------------

[cell]
name = "pair_n"
kit  = "ihp-sg13g2"
kind = "test"

[[pin]]
name      = "DA"
direction = "inout"

[[pin]]
name      = "DB"
direction = "inout"

[[pin]]
name      = "GA"
direction = "input"

[[pin]]
name      = "GB"
direction = "input"

[[pin]]
name      = "S"
direction = "inout"

[[pin]]
name      = "VSS"
direction = "ground"

[[device]]
name = "MA"
type = "nmos"
w = 2.0
l = 0.3
fingers = 4
d = "DA"
g = "GA"
s = "S"
b = "VSS"

[[device]]
name = "MB"
type = "nmos"
w = 2.0
l = 0.3
fingers = 4
d = "DB"
g = "GB"
s = "S"
b = "VSS"

[[group]]
name    = "pair"
devices = ["MA", "MB"]
pattern = "ABBA"
dummies = 1

[[row]]
centre = ["pair"]

[[guard]]
kind      = "ring"
diffusion = "p"
net       = "VSS"
