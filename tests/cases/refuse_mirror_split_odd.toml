# ----------------------------------------------------------------------------
# refuse_mirror_split_odd.toml : a device split across the axis with one finger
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

# ============================================================================
# Mirror: BL side left of the axis, BLB side right
# ============================================================================

[mirror]
axis  = "vertical"
pairs = [["BL", "BLB"], ["SA0", "SAB0"], ["OUT", "OUTB"], ["X", "XB"], ["Y", "YB"]]
own   = ["SAEN", "SAENB", "TAIL", "VDD", "VSS"]

# ============================================================================
# Sense core (index 1 on the BL side, index 2 on the BLB side)
# ============================================================================

[[device]]
name = "R1"
type = "pmos"
w = 0.6
l = 0.13
fingers = 1
d = "SA0"
g = "SAEN"
s = "BL"
b = "VDD"

[[device]]
name = "R2"
type = "pmos"
w = 0.6
l = 0.13
fingers = 1
d = "SAB0"
g = "SAEN"
s = "BLB"
b = "VDD"

[[device]]
name = "N1"
type = "nmos"
w = 2.0
l = 0.3
fingers = 4
d = "SA0"
g = "SAB0"
s = "TAIL"
b = "VSS"

[[device]]
name = "N2"
type = "nmos"
w = 2.0
l = 0.3
fingers = 4
d = "SAB0"
g = "SA0"
s = "TAIL"
b = "VSS"

[[device]]
name = "P1"
type = "pmos"
w = 1.2
l = 0.3
fingers = 4
d = "SA0"
g = "SAB0"
s = "VDD"
b = "VDD"

[[device]]
name = "P2"
type = "pmos"
w = 1.2
l = 0.3
fingers = 4
d = "SAB0"
g = "SA0"
s = "VDD"
b = "VDD"

[[device]]
name = "N3"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
d = "TAIL"
g = "SAEN"
s = "VSS"
b = "VSS"

# ============================================================================
# NAND2 output latch, SA0 and SAB0 on the ground-side NMOS, set only
# while SAEN is high
# ============================================================================

[[device]]
name = "NL1"
type = "nmos"
w = 0.5
l = 0.13
fingers = 1
d = "OUTB"
g = "OUT"
s = "XB"
b = "VSS"

[[device]]
name = "NL2"
type = "nmos"
w = 0.5
l = 0.13
fingers = 1
d = "XB"
g = "SA0"
s = "VSS"
b = "VSS"

[[device]]
name = "NL3"
type = "nmos"
w = 0.5
l = 0.13
fingers = 1
d = "OUT"
g = "OUTB"
s = "X"
b = "VSS"

[[device]]
name = "NL4"
type = "nmos"
w = 0.5
l = 0.13
fingers = 1
d = "X"
g = "SAB0"
s = "VSS"
b = "VSS"

[[device]]
name = "NE1"
type = "nmos"
w = 0.5
l = 0.13
fingers = 1
d = "XB"
g = "SAENB"
s = "VSS"
b = "VSS"

[[device]]
name = "NE2"
type = "nmos"
w = 0.5
l = 0.13
fingers = 1
d = "X"
g = "SAENB"
s = "VSS"
b = "VSS"

# SAENB for the latch gating

[[device]]
name = "NI"
type = "nmos"
w = 1.0
l = 0.13
fingers = 1
d = "SAENB"
g = "SAEN"
s = "VSS"
b = "VSS"

[[device]]
name = "PI"
type = "pmos"
w = 1.0
l = 0.13
fingers = 2
d = "SAENB"
g = "SAEN"
s = "VDD"
b = "VDD"

[[device]]
name = "PL1"
type = "pmos"
w = 1.0
l = 0.13
fingers = 1
d = "YB"
g = "SA0"
s = "VDD"
b = "VDD"

[[device]]
name = "PE1"
type = "pmos"
w = 1.0
l = 0.13
fingers = 1
d = "OUTB"
g = "SAENB"
s = "YB"
b = "VDD"

[[device]]
name = "PL2"
type = "pmos"
w = 0.5
l = 0.13
fingers = 1
d = "OUTB"
g = "OUT"
s = "VDD"
b = "VDD"

[[device]]
name = "PL3"
type = "pmos"
w = 1.0
l = 0.13
fingers = 1
d = "Y"
g = "SAB0"
s = "VDD"
b = "VDD"

[[device]]
name = "PE2"
type = "pmos"
w = 1.0
l = 0.13
fingers = 1
d = "OUT"
g = "SAENB"
s = "Y"
b = "VDD"

[[device]]
name = "PL4"
type = "pmos"
w = 0.5
l = 0.13
fingers = 1
d = "OUT"
g = "OUTB"
s = "VDD"
b = "VDD"

# ============================================================================
# Matched groups
# ============================================================================

[[group]]
name     = "n_pair"
devices  = ["N1", "N2"]
pattern  = "AB/BA"
dummies  = 1

[[group]]
name     = "p_pair"
devices  = ["P1", "P2"]
pattern  = "AB/BA"
dummies  = 1

[[group]]
name     = "pass"
devices  = ["R1", "R2"]
pattern  = "AB"
dummies  = 1

# ============================================================================
# Rows, bottom to top; side slots are listed from the axis outward
# ============================================================================

[[row]]
centre = ["N3"]
left   = ["NI"]
right  = ["NI"]

[[row]]
centre = ["n_pair"]

[[row]]
left  = ["NE1", "NL2", "NL1"]
right = ["NE2", "NL4", "NL3"]

[[row]]
centre = ["p_pair"]

[[row]]
centre = ["pass"]
left   = ["PL2"]
right  = ["PL4"]

[[row]]
centre = ["PI"]
left   = ["PE1", "PL1"]
right  = ["PE2", "PL3"]

[[guard]]
kind      = "ring"
diffusion = "p"
net       = "VSS"

[[guard]]
kind      = "ring"
diffusion = "n"
net       = "VDD"
