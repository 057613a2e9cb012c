# ----------------------------------------------------------------------------
# sense_amp_pair_twice.toml : the amplifier with SA0 and SAB0 paired twice
# ----------------------------------------------------------------------------
#
# Hand sizing from the planning trial, to be replaced by the sizing package.
# The trial's N1/N2 (1 um) and P1/P2 (0.6 um) are doubled here, because each
# device of a two-row cross needs an even finger count in each of its two
# slots and a finger narrower than 0.3 um cannot be contacted. The wider
# pairs also lower the offset sigma, whose locked limit is the tightest row.
# R1/R2, N3 and the latch keep the trial sizes.
#
# The cell is drawn mirror-symmetric, the BL side left of the axis. N3 and
# PI are centred on it, and NI is split into one finger on each side. A
# 0.25 um finger cannot be contacted, so NI is two fingers of 0.5 um where
# the trial had one; PI keeps its 1 um as two fingers.
#
# The latch takes SA0 and SAB0 only while SAEN is high. With SAEN low, R1 and
# R2 tie SA0 and SAB0 to the bitlines, and a write that drives one bitline
# low would otherwise set the latch and overwrite the held result. Each NAND2
# has a PMOS on SAENB in series with its SA0 or SAB0 PMOS, and an NMOS on
# SAENB across its SA0 or SAB0 NMOS, so both inputs see the same load. The
# series PMOS pair is twice the width of the single PMOS, to keep the pull-up
# strength of the NAND2.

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
pairs = [["BL", "BLB"], ["SA0", "SAB0"], ["SAB0", "SA0"], ["OUT", "OUTB"], ["X", "XB"], ["Y", "YB"]]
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
fingers = 2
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
centre = ["PI"]
left   = ["PL2", "PE1", "PL1"]
right  = ["PL4", "PE2", "PL3"]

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
