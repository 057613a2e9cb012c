* offset_sweep : sense amplifier offset by a linear differential sweep
* ----------------------------------------------------------------------------
* A second measure of the offset that benches/offset.sp bisects, on the same
* stimulus. After each prior state, dv = BL - BLB is stepped from -30 mV to
* +30 mV in 1 mV steps, and each step is read from OUT once the sense has
* completed (OUT above VDD/2 reads 1).
*
* sweep_low_mv and sweep_high_mv are the first dv that reads 1, coming up
* from -30 mV, after a low and after a high prior result. sweep_nonmonotonic
* counts the steps above that dv that read 0. A prior state in which no step
* reads 1, or every step does, voids the run.

X1 BL BLB SAEN OUT OUTB VDD VSS sense_amp
VDD VDD 0 {vdd}
VSS VSS 0 0
C1 OUT 0 10f
C2 OUTB 0 10f

* ============================================================================
* Stimulus: prior sense from 0.6 ns, measured sense from 4.1 ns
* ============================================================================
* Sources and timing are those of benches/offset.sp. SAEN stays high to the
* end of the transient, so OUT holds the decision of the measured sense.

.param prior = 0
.param dv = 0
.param dvbl = {max(-dv, 0)}
.param dvblb = {max(dv, 0)}
VBL  BL  0 PWL(0 {vdd} 0.05n {vdd} 0.1n {vdd*prior}     2.1n {vdd*prior}     2.15n {vdd - dvbl})
VBLB BLB 0 PWL(0 {vdd} 0.05n {vdd} 0.1n {vdd*(1-prior)} 2.1n {vdd*(1-prior)} 2.15n {vdd - dvblb})
VSAEN SAEN 0 PWL(0 0 0.6n 0 0.65n {vdd} 2.1n {vdd} 2.15n 0 4.1n 0 4.15n {vdd})

.option klu

.control
set num_threads=1
set broken = 0
* Loop state is kept in shell variables, because each transient opens a new
* plot and vectors made by let stay in the plot that was current.
foreach pr 0 1
  alterparam prior = $pr
  set mv = -30
  set found = 0
  set first = 0
  while $mv le 30
    let volts = $mv / 1000
    set x = "$&volts"
    alterparam dv = $x
    reset
    tran 20p 8n
    meas tran vsup find v(VDD) at=4.05n
    meas tran held find v(OUT) at=4.05n
    meas tran heldb find v(OUTB) at=4.05n

    * a let that fails leaves its vector as set here, which stops the run
    let atrail = 0
    let outend = 1e30
    let tlast = 0
    let last = length(time) - 1
    let tlast = time[last]
    let outend = v(out)[last]
    if tlast lt 7.999e-9
      echo "error: the transient ended before 8 ns"
      quit 1
    end
    if abs(outend) gt 1e20
      echo "error: OUT of the amplifier cannot be read"
      quit 1
    end

    * prior state at its rail
    if $pr eq 1
      let atrail = (held gt 0.9 * vsup) and (heldb lt 0.1 * vsup)
    else
      let atrail = (held lt 0.1 * vsup) and (heldb gt 0.9 * vsup)
    end
    if atrail eq 0
      echo "error: the prior state is not at a rail before the measured sense"
      quit 1
    end

    * decision and monotonicity
    let one = outend gt vsup / 2
    echo "step prior $pr dv_mv $mv out $&outend reads $&one"
    if one eq 1
      if $found eq 0
        set first = $mv
        set found = 1
      end
    else
      if $found eq 1
        let next = $broken + 1
        set broken = "$&next"
      end
    end

    * Each plot is destroyed once read, because ngspice keeps every plot and
    * the sweep runs 122 transients of the extracted netlist.
    destroy all
    let next = $mv + 1
    set mv = "$&next"
  end

  * bounds
  if $found eq 0
    echo "error: no step up to the +30 mV bound reads 1 after prior $pr"
    quit 1
  end
  if $first eq -30
    echo "error: every step from the -30 mV bound reads 1 after prior $pr"
    quit 1
  end
  if $pr eq 0
    set low = $first
  else
    set high = $first
  end
end

let sweep_low_mv = $low
let sweep_high_mv = $high
let sweep_nonmonotonic = $broken
print sweep_low_mv
print sweep_high_mv
print sweep_nonmonotonic
.endc
.end
