# ----------------------------------------------------------------------------
# refuse_mirror_one_section.toml : partner nets crossing a cell of nmos only
# ----------------------------------------------------------------------------

[cell]
name = "cross_n"
kit  = "ihp-sg13g2"
kind = "test"

[mirror]
axis  = "vertical"
pairs = [["A", "B"]]
own   = ["T", "VSS"]

[[pin]]
name      = "A"
direction = "inout"

[[pin]]
name      = "B"
direction = "inout"

[[pin]]
name      = "T"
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
d = "A"
g = "B"
s = "T"
b = "VSS"

[[device]]
name = "MB"
type = "nmos"
w = 2.0
l = 0.3
fingers = 4
d = "B"
g = "A"
s = "T"
b = "VSS"

[[group]]
name    = "pair"
devices = ["MA", "MB"]
pattern = "AB/BA"
dummies = 1

[[row]]
centre = ["pair"]

[[guard]]
kind      = "ring"
diffusion = "p"
net       = "VSS"
