# ----------------------------------------------------------------------------
# refuse_mirror_off_centre.toml : a current mirror whose slots are not common-centroid
# ----------------------------------------------------------------------------

[cell]
name = "mirror_n"
kit  = "ihp-sg13g2"
kind = "test"

[[pin]]
name      = "IREF"
direction = "inout"

[[pin]]
name      = "OUT"
direction = "inout"

[[pin]]
name      = "VSS"
direction = "ground"

[[device]]
name    = "MREF"
type    = "nmos"
w       = 2.0
l       = 0.5
fingers = 2
d       = "IREF"
g       = "IREF"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "MOUT"
type    = "nmos"
w       = 4.0
l       = 0.5
fingers = 4
d       = "OUT"
g       = "IREF"
s       = "VSS"
b       = "VSS"

[[group]]
name    = "mirror"
kind    = "mirror"
devices = ["MREF", "MOUT"]
pattern = "ABB"
dummies = 1

[[row]]
items = ["mirror"]

[[guard]]
kind      = "ring"
diffusion = "p"
net       = "VSS"
