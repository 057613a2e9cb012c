* hold : sense amplifier holds its result through an opposite write, SAEN low
* ----------------------------------------------------------------------------
* A full-swing read of 1 (BLB at 0 V), then BL driven to 0 V for 10 ns with
* SAEN low, as a write of 0 on the column would drive it. Then the mirror: a
* full-swing read of 0 and BLB driven to 0 V. The reads only set the state to
* be held, so they do not depend on the offset, which the offset rows judge.
* OUT and OUTB are checked at a rail after each read, at the end of each write
* and after the bitlines return. wrong counts the checks where an output is
* more than VDD/10 away from its rail.

X1 BL BLB SAEN OUT OUTB VDD VSS sense_amp
VDD VDD 0 {vdd}
VSS VSS 0 0
C1 OUT 0 10f
C2 OUTB 0 10f

* ============================================================================
* Stimulus: reads at 1 ns and 17 ns, writes from 4 ns and from 20 ns
* ============================================================================

VBL  BL  0 PWL(0 {vdd} 0.5n {vdd} 0.6n {vdd}     2.9n {vdd}     3.0n {vdd} 4.0n {vdd} 4.1n 0 14n 0 14.1n {vdd} 16.0n {vdd} 16.1n 0 18.9n 0 19.0n {vdd})
VBLB BLB 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0 2.9n 0 3.0n {vdd} 4.0n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
VSAEN SAEN 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 17n 0 17.05n {vdd} 19n {vdd} 19.05n 0)

.control
set num_threads=1
tran 5p 32n
meas tran vsup find v(VDD) at=0.5n
* OUT high after the read of 1, through the write of 0 and after it
meas tran h1 find v(OUT) at=3.9n
meas tran h2 find v(OUT) at=13.9n
meas tran h3 find v(OUT) at=15.9n
meas tran hb1 find v(OUTB) at=3.9n
meas tran hb2 find v(OUTB) at=13.9n
meas tran hb3 find v(OUTB) at=15.9n
* OUT low after the read of 0, through the write of 1 and after it
meas tran l1 find v(OUT) at=19.9n
meas tran l2 find v(OUT) at=29.9n
meas tran l3 find v(OUT) at=31.9n
meas tran lb1 find v(OUTB) at=19.9n
meas tran lb2 find v(OUTB) at=29.9n
meas tran lb3 find v(OUTB) at=31.9n
let band = vsup / 10
let wrong = (h1 lt vsup - band) + (h2 lt vsup - band) + (h3 lt vsup - band)
let wrong = wrong + (hb1 gt band) + (hb2 gt band) + (hb3 gt band)
let wrong = wrong + (l1 gt band) + (l2 gt band) + (l3 gt band)
let wrong = wrong + (lb1 lt vsup - band) + (lb2 lt vsup - band) + (lb3 lt vsup - band)
print wrong
.endc
.end
