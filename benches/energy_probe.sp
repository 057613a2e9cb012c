* energy_probe : sense amplifier energy per sense, probe outside CI
* ----------------------------------------------------------------------------
* Energy drawn from VDD and both bitline sources over a read of 1 after a
* result of 0 and a read of 0 after a result of 1, divided by two. Each
* window opens 50 ps ahead of SAEN and closes 3 ns after SAEN falls, by
* which time the sense node that the read discharged must be restored; a
* run where it is not prints no figure. The SAEN source is left out. The
* bitlines keep their read levels until each window has closed.

X1 BL BLB SAEN OUT OUTB VDD VSS sense_amp
VDD VDD 0 {vdd}
VSS VSS 0 0
C1 OUT 0 10f
C2 OUTB 0 10f

.param differential = 0.1
VBL  BL  0 PWL(0 {vdd} 0.05n {vdd} 0.1n 0 2.1n 0 2.15n {vdd} 9.65n {vdd} 9.7n {vdd - differential})
VBLB BLB 0 PWL(0 {vdd} 2.1n {vdd} 2.15n {vdd - differential} 9.65n {vdd - differential} 9.7n {vdd})
VSAEN SAEN 0 PWL(0 0 0.6n 0 0.65n {vdd} 2.1n {vdd} 2.15n 0 4.1n 0 4.15n {vdd} 6.6n {vdd} 6.65n 0
+                11.5n 0 11.55n {vdd} 14.0n {vdd} 14.05n 0 17.1n 0)

.control
set num_threads=1
tran 2p 17.1n
meas tran vsup find v(VDD) at=0.1n
let band = vsup / 10

* prior results at their rails
meas tran before1 find v(OUT) at=4.05n
meas tran before0 find v(OUT) at=11.45n
if abs(before1) gt band
  echo "error: OUT is not low before the read of 1"
  quit 1
end
if abs(before0 - vsup) gt band
  echo "error: OUT is not high before the read of 0"
  quit 1
end

* restored sense nodes at the end of each window, within 1 % of their
* bitlines; TAIL still creeps up through N1 and N2 after that, drawing
* well under 1 % of the energy
meas tran node1 find v(x1.sab0) at=9.6n
meas tran line1 find v(BLB) at=9.6n
meas tran node0 find v(x1.sa0) at=17.05n
meas tran line0 find v(BL) at=17.05n
if abs(node1 - line1) gt 0.01 * line1
  echo "error: SAB0 is not restored at the end of the read of 1"
  quit 1
end
if abs(node0 - line0) gt 0.01 * line0
  echo "error: SA0 is not restored at the end of the read of 0"
  quit 1
end

let power = -(v(VDD) * i(VDD) + v(BL) * i(VBL) + v(BLB) * i(VBLB))
let supply = -(v(VDD) * i(VDD))
meas tran read1 integ power from=4.05n to=9.6n
meas tran read0 integ power from=11.45n to=17.05n
meas tran vdd1 integ supply from=4.05n to=9.6n
meas tran vdd0 integ supply from=11.45n to=17.05n
let energy = (read1 + read0) / 2 * 1e15
let energy_vdd = (vdd1 + vdd0) / 2 * 1e15
print energy energy_vdd
echo "energy_fj = $&energy"
echo "vdd_only_fj = $&energy_vdd"
quit 0
.endc
.end
