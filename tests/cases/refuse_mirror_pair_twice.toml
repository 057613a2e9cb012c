# ----------------------------------------------------------------------------
# refuse_mirror_pair_twice.toml : an amplifier that lists the pair Q1, Q2 twice
# ----------------------------------------------------------------------------

[cell]
name = "sense_amp"
kit  = "ihp-sg13g2"
kind = "analog"

[[pin]]
name      = "BL"
direction = "inout"

[[pin]]
name      = "BLB"
direction = "inout"

[[pin]]
name      = "SAEN"
direction = "input"

[[pin]]
name      = "OUT"
direction = "output"

[[pin]]
name      = "OUTB"
direction = "output"

[[pin]]
name      = "VDD"
direction = "power"

[[pin]]
name      = "VSS"
direction = "ground"

[mirror]
axis   = "vertical"
pairs  = [["BL", "BLB"], ["SA0", "SAB0"], ["OUT", "OUTB"], ["S", "SB"], ["Z1", "Z2"], ["Q1", "Q2"], ["Q1", "Q2"]]
own    = ["SAEN", "SAENB", "TAIL", "VDD", "VSS"]
shield = ["VDD"]
apart  = [["SAEN", "SAENB"]]

[[device]]
name    = "R1"
type    = "pmos"
w       = 0.6
l       = 0.13
fingers = 1
d       = "SA0"
g       = "SAEN"
s       = "BL"
b       = "VDD"

[[device]]
name    = "R2"
type    = "pmos"
w       = 0.6
l       = 0.13
fingers = 1
d       = "SAB0"
g       = "SAEN"
s       = "BLB"
b       = "VDD"

[[device]]
name    = "N1"
type    = "nmos"
w       = 6.76
l       = 0.13
fingers = 4
d       = "SA0"
g       = "SAB0"
s       = "TAIL"
b       = "VSS"

[[device]]
name    = "N2"
type    = "nmos"
w       = 6.76
l       = 0.13
fingers = 4
d       = "SAB0"
g       = "SA0"
s       = "TAIL"
b       = "VSS"

[[device]]
name    = "P1"
type    = "pmos"
w       = 0.6
l       = 0.13
fingers = 4
d       = "SA0"
g       = "SAB0"
s       = "VDD"
b       = "VDD"

[[device]]
name    = "P2"
type    = "pmos"
w       = 0.6
l       = 0.13
fingers = 4
d       = "SAB0"
g       = "SA0"
s       = "VDD"
b       = "VDD"

[[device]]
name    = "N3"
type    = "nmos"
w       = 6.0
l       = 0.13
fingers = 4
d       = "TAIL"
g       = "SAEN"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "NS1"
type    = "nmos"
w       = 0.9
l       = 0.13
fingers = 1
d       = "S"
g       = "SA0"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "NS2"
type    = "nmos"
w       = 0.9
l       = 0.13
fingers = 1
d       = "SB"
g       = "SAB0"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "PS1"
type    = "pmos"
w       = 1.35
l       = 0.13
fingers = 1
d       = "S"
g       = "SA0"
s       = "VDD"
b       = "VDD"

[[device]]
name    = "PS2"
type    = "pmos"
w       = 1.35
l       = 0.13
fingers = 1
d       = "SB"
g       = "SAB0"
s       = "VDD"
b       = "VDD"

[[device]]
name    = "ND1"
type    = "nmos"
w       = 1.505
l       = 0.13
fingers = 1
d       = "OUT"
g       = "S"
s       = "Z1"
b       = "VSS"

[[device]]
name    = "ND2"
type    = "nmos"
w       = 1.505
l       = 0.13
fingers = 1
d       = "OUTB"
g       = "SB"
s       = "Z2"
b       = "VSS"

[[device]]
name    = "NG1"
type    = "nmos"
w       = 1.505
l       = 0.13
fingers = 1
d       = "Z1"
g       = "SAEN"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "NG2"
type    = "nmos"
w       = 1.505
l       = 0.13
fingers = 1
d       = "Z2"
g       = "SAEN"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "PU1"
type    = "pmos"
w       = 2.0
l       = 0.13
fingers = 1
d       = "OUTB"
g       = "SA0"
s       = "Q1"
b       = "VDD"

[[device]]
name    = "PU2"
type    = "pmos"
w       = 2.0
l       = 0.13
fingers = 1
d       = "OUT"
g       = "SAB0"
s       = "Q2"
b       = "VDD"

[[device]]
name    = "PG1"
type    = "pmos"
w       = 2.0
l       = 0.13
fingers = 1
d       = "Q1"
g       = "SAENB"
s       = "VDD"
b       = "VDD"

[[device]]
name    = "PG2"
type    = "pmos"
w       = 2.0
l       = 0.13
fingers = 1
d       = "Q2"
g       = "SAENB"
s       = "VDD"
b       = "VDD"

[[device]]
name    = "KN1"
type    = "nmos"
w       = 0.15
l       = 0.13
fingers = 1
d       = "OUT"
g       = "OUTB"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "KN2"
type    = "nmos"
w       = 0.15
l       = 0.13
fingers = 1
d       = "OUTB"
g       = "OUT"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "KP1"
type    = "pmos"
w       = 0.15
l       = 0.13
fingers = 1
d       = "OUTB"
g       = "OUT"
s       = "VDD"
b       = "VDD"

[[device]]
name    = "KP2"
type    = "pmos"
w       = 0.15
l       = 0.13
fingers = 1
d       = "OUT"
g       = "OUTB"
s       = "VDD"
b       = "VDD"

[[device]]
name    = "NI"
type    = "nmos"
w       = 1.2
l       = 0.13
fingers = 2
d       = "SAENB"
g       = "SAEN"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "PI"
type    = "pmos"
w       = 2.0
l       = 0.13
fingers = 2
d       = "SAENB"
g       = "SAEN"
s       = "VDD"
b       = "VDD"

[[group]]
name    = "n_pair"
devices = ["N1", "N2"]
pattern = "AB/BA"
dummies = 1

[[group]]
name    = "p_pair"
devices = ["P1", "P2"]
pattern = "AB/BA"
dummies = 1

[[group]]
name    = "pass"
devices = ["R1", "R2"]
pattern = "AB"
dummies = 1

[[row]]
centre = ["N3"]

[[row]]
centre = ["n_pair"]

[[row]]
centre = ["NI"]
left   = ["NG1", "ND1", "KN1", "NS1"]
right  = ["NG2", "ND2", "KN2", "NS2"]

[[row]]
centre = ["PI"]
left   = ["PG1", "PU1", "KP1", "PS1"]
right  = ["PG2", "PU2", "KP2", "PS2"]

[[row]]
centre = ["p_pair"]

[[row]]
centre = ["pass"]

[[guard]]
kind      = "ring"
diffusion = "p"
net       = "VSS"

[[guard]]
kind      = "ring"
diffusion = "n"
net       = "VDD"
