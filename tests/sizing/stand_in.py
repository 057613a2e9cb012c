# ----------------------------------------------------------------------------
# stand_in.py : ideal sense amplifier for the probe decks
# ----------------------------------------------------------------------------

# The stand-in keeps the last sense in M, at -1 after BL low and +1 after BLB
# low, and OUT follows M through a smooth step
HIGH = "0.5 * (1 + tanh(v(M, VSS) / 0.1))"


def cell(out=HIGH, drawn="0", extra=()):
    """A .subckt sense_amp drawing `drawn` from VDD, with OUT at VDD times
    `out` and OUTB its complement, and the element lines `extra`."""
    return "\n".join([
        ".subckt sense_amp BL BLB SAEN OUT OUTB VDD VSS",
        "CM M VSS 1p",
        "RM M VSS 1e15",
        "BM VSS M I = 1e-2 * v(SAEN, VSS) * (sgn(v(BL, BLB)) - v(M, VSS))",
        f"BOUT OUT VSS V = v(VDD, VSS) * {out}",
        "BOUTB OUTB VSS V = v(VDD, VSS) - v(OUT, VSS)",
        f"BDRAWN VDD VSS I = {drawn}",
        *extra,
        ".ends sense_amp",
    ]) + "\n"
