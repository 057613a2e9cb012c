* standby_probe : sense amplifier supply current with SAEN low
* ----------------------------------------------------------------------------
* The standby current is drawn from VDD and both bitline sources with SAEN
* low and both bitlines at VDD, once the held state has settled. low_na is
* the current after a sense that left OUT low and high_na after one that
* left OUT high, in nA, positive when drawn from the sources. The SAEN
* source is left out. A held state off its rail, or a current that moves
* more than 1 % over the second half of its settle, stops the run without a
* figure.

X1 BL BLB SAEN OUT OUTB VDD VSS sense_amp
VDD VDD 0 {vdd}
VSS VSS 0 0
C1 OUT 0 10f
C2 OUTB 0 10f

* ============================================================================
* Stimulus: senses at 0.6 ns and at 100.6 us
* ============================================================================
* BL at 0 V leaves OUT low and BLB at 0 V leaves OUT high, with the edges of
* benches/offset.sp. Each state then holds for 100 us. TAIL creeps up
* towards VDD through the subthreshold current of N1 and N2, and the current
* that charges it decays over tens of microseconds. At tt and 1.2 V the
* schematic amplifier drew 0.9 % over its settled current at 30 us, 0.12 %
* at 50 us and 0.001 % at 100 us, against a run settled for 200 us.

.param settle = 100u
.param window = 1u

VBL  BL  0 PWL(0 {vdd} 0.05n {vdd} 0.1n 0 2.1n 0 2.15n {vdd})
VBLB BLB 0 PWL(0 {vdd} {settle + 0.05n} {vdd} {settle + 0.1n} 0 {settle + 2.1n} 0 {settle + 2.15n} {vdd})
VSAEN SAEN 0 PWL(0 0 0.6n 0 0.65n {vdd} 2.1n {vdd} 2.15n 0
+                {settle + 0.6n} 0 {settle + 0.65n} {vdd} {settle + 2.1n} {vdd} {settle + 2.15n} 0)

VSETTLE SETTLE 0 {settle}
VWINDOW WINDOW 0 {window}

* Gear integration is used because the trapezoidal rule kept the current of
* each bitline edge ringing from step to step, about 2 uA of alternating sign
* microseconds after the edges, and put the window averages 19 % (end) and
* 30 % (mid-settle) over the settled current. abstol is set 100 times under
* its default so that the current floor is 0.01 pA. Tightening abstol to
* 1e-15, reltol to 1e-4 or the step limit to 10 ns moved neither figure by
* as much as 0.001 %.
.option method=gear abstol=1e-14

.control
set num_threads=1
let settle = @vsettle[dc]
let window = @vwindow[dc]
set settle = "$&settle"
set window = "$&window"
* The run goes 10 ns past the last window, so that its end has a time point.
let stop = 2 * $settle + 10n
set stop = "$&stop"
* The 100 ns step limit puts ten points or more in each 1 us window.
tran 1n $stop 0 100n
meas tran vsup find v(VDD) at=0.05n
let band = vsup / 10
let drawn = -(i(VDD) + i(VBL) + i(VBLB))

* state 0 leaves OUT low and state 1 leaves it high
foreach high 0 1

  if $high eq 0
    set state = low
  else
    set state = high
  end
  let finish = (1 + $high) * $settle
  let middle = finish - $settle / 2
  let start = finish - $window
  let early = middle - $window
  let level = $high * vsup
  set finish = "$&finish"
  set middle = "$&middle"
  set start = "$&start"
  set early = "$&early"

  * Each state measures into vectors of its own names, so that a measure
  * that fails leaves no value of the other state behind. A measure named
  * like a node would take the place of its waveform.
  set out = {$state}_out
  set outb = {$state}_outb
  set late = {$state}_end
  set mid = {$state}_mid

  * held state at its rail
  meas tran $out find v(OUT) at=$finish
  meas tran $outb find v(OUTB) at=$finish
  if (abs($out - level) gt band) or (abs($outb - (vsup - level)) gt band)
    echo "error: OUT or OUTB is not at its rail at the end of the $state state"
    quit 1
  end

  * settled current
  meas tran $late avg drawn from=$start to=$finish
  meas tran $mid avg drawn from=$early to=$middle
  if abs($mid - $late) gt 0.01 * abs($late)
    let before = $mid
    let after = $late
    echo "error: the current of the $state state is not settled ($&before A at mid-settle, $&after A at the end)"
    quit 1
  end

  set name = {$state}_na
  let $name = $late * 1e9
  set name = {$state}_mid_na
  let $name = $mid * 1e9
end

print low_na high_na low_mid_na high_mid_na
quit 0
.endc
.end
