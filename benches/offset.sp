* offset : sense amplifier input offset after a low and after a high result
* ----------------------------------------------------------------------------
* Each transient sets the prior state by a full-swing sense (BL at 0 V for a
* low result, BLB at 0 V for a high one), lets SA0 and SAB0 precharge back
* through R1 and R2, checks that OUT and OUTB sit at their rails, and then
* senses BL - BLB = dv with both bitlines at or under VDD. The step is
* decided by the sign of SA0 - SAB0 at the end of a fixed window after SAEN
* crosses 50 %. dv is bisected from +-150 mV over 12 steps, after each prior
* state. The offset is BL - BLB at the decision point.
*
* Edge rules (design review DR7): the +-150 mV ends are sensed first. An end
* that does not resolve (SA0 and SAB0 less than VDD/2 apart at the window
* end) voids the run. An end that decides the wrong way prints that bound:
* +150 mV when +150 mV does not read 1, and -150 mV when -150 mV does not
* read 0, which fails the row. A step that does not resolve once the bracket
* is under 1 mV ends the bisection at that step's dv.
*
* Figures: prior_low_mv and prior_high_mv, and history_mv, half their
* difference.

X1 BL BLB SAEN OUT OUTB VDD VSS sense_amp
VDD VDD 0 {vdd}
VSS VSS 0 0
C1 OUT 0 10f
C2 OUTB 0 10f

* ============================================================================
* Stimulus: prior sense from 0.6 ns, measured sense from 4.1 ns
* ============================================================================
* prior = 0 sets a low result, prior = 1 a high one. The bitline falls 0.5 ns
* ahead of SAEN, because R1 and R2 pass a low level slowly, and SAEN then
* stays high 1.5 ns, which also covered the NAND2 latch of commit 36422ef
* that took over 1 ns at ss_hot to flip both outputs. dv is applied from
* 2.15 ns, and SA0 and SAB0 settle for 1.95 ns through R1 and R2 (about
* 0.05 mV of residual at ss_hot in the trials of this bench).

.param prior = 0
.param dv = 0
.param dvbl = {max(-dv, 0)}
.param dvblb = {max(dv, 0)}
VBL  BL  0 PWL(0 {vdd} 0.05n {vdd} 0.1n {vdd*prior}     2.1n {vdd*prior}     2.15n {vdd - dvbl})
VBLB BLB 0 PWL(0 {vdd} 0.05n {vdd} 0.1n {vdd*(1-prior)} 2.1n {vdd*(1-prior)} 2.15n {vdd - dvblb})
VSAEN SAEN 0 PWL(0 0 0.6n 0 0.65n {vdd} 2.1n {vdd} 2.15n 0 4.1n 0 4.15n {vdd})

* The window runs from SAEN at 50 % (4.125 ns) to the decision. 1.8 ns is
* the time that the amplifier took at ss_hot, without mismatch, to split
* SA0 and SAB0 by VDD/2 from 1 mV past its trip point (1.42 and 1.70 ns for
* the two signs, in the trials of this bench).
.param window = 1.8e-9
.param tend = {4.125e-9 + window}
VTEND TEND 0 {tend}

* |SA0 - SAB0| during the measured sense, for the stop at resolution. It is
* held at zero over the last 30 ps, because a stop met at the last time point
* stays pending and would halt the next transient at its start.
BRES RES 0 V = (time > 4.15e-9) * (time < tend - 30e-12) * abs(v(x1.sa0) - v(x1.sab0))

* A name in BRES makes a node of it even when the cell has none, and such a
* node floats and stops the operating point before any check can run. The
* 1 TOhm paths hold a missing SA0 or SAB0 at 0 V, where the precharge check
* below finds it. They draw about 1 pA from the real nodes.
RSA0  x1.sa0  0 1T
RSAB0 x1.sab0 0 1T

* The trapezoidal rule is damped slightly (xmu 0.45 against 0.5). Undamped,
* one extracted SA0 node rang at the SAEN edge until the step fell to 5e-23 s
* in a copy with N2 at half width (ff_cold, sample 8).
.option klu xmu=0.45

.control
set num_threads=1
let tend = @vtend[dc]
set tend = "$&tend"
let half = @vdd[dc] / 2
set half = "$&half"
* Loop state is kept in shell variables, because each transient opens a new
* plot and vectors made by let stay in the plot that was current.
foreach pr 0 1
  alterparam prior = $pr
  set lo = -0.150
  set hi = 0.150
  set k = 0
  set fin = 0
  set result = 0
  while $fin eq 0
    if $k eq 0
      set x = $hi
    else
      if $k eq 1
        set x = $lo
      else
        let mid = ($lo + $hi) / 2
        set x = "$&mid"
      end
    end
    alterparam dv = $x
    reset
    * A step that resolves ends its transient there. The 40 ps step limit
    * moved the figures by at most 0.15 mV from a 2 ps limit, at three corners
    * and two samples, and halves the time of a run.
    stop when v(res) > $half
    tran 40p $tend
    delete all
    meas tran vsup find v(VDD) at=4.05n
    meas tran held find v(OUT) at=4.05n
    meas tran heldb find v(OUTB) at=4.05n
    meas tran pre find v(x1.sa0) at=4.05n
    meas tran preb find v(x1.sab0) at=4.05n
    * a let that fails leaves its vector as set here, which stops the run
    let atrail = 0
    let tlast = 0
    let last = length(time) - 1
    let tlast = time[last]
    let diff = v(x1.sa0)[last] - v(x1.sab0)[last]
    if tlast lt 4.15e-9
      echo "error: the transient stopped before the measured sense began"
      quit 1
    end
    * SA0 and SAB0 follow the bitlines, within 150 mV of VDD, before the sense
    if (pre lt vsup / 2) or (preb lt vsup / 2)
      echo "error: SA0 or SAB0 of the amplifier cannot be read, or is not precharged before the measured sense"
      quit 1
    end
    * the prior state must sit at a rail before the measured sense
    if $pr eq 1
      let atrail = (held gt 0.9 * vsup) and (heldb lt 0.1 * vsup)
    else
      let atrail = (held lt 0.1 * vsup) and (heldb gt 0.9 * vsup)
    end
    if atrail eq 0
      echo "error: the prior state is not at a rail before the measured sense"
      quit 1
    end
    let res = abs(diff) gt vsup / 2
    let one = diff gt 0
    let narrow = ($hi - $lo) lt 1e-3
    if (res eq 0) and (tlast lt $tend - 1e-12)
      echo "error: the transient ended before the window did"
      quit 1
    end
    echo "step $k prior $pr dv $x diff $&diff end $&tlast"
    if $k lt 2
      if res eq 0
        echo "error: the sense at a +-150 mV end did not resolve"
        quit 1
      end
      if ($k eq 0) and (one eq 0)
        set result = $hi
        set fin = 1
      end
      if ($k eq 1) and (one eq 1)
        set result = $lo
        set fin = 1
      end
    else
      if (res eq 0) and (narrow eq 1)
        set result = $x
        set fin = 1
      else
        if one eq 1
          set hi = $x
        else
          set lo = $x
        end
      end
    end
    let next = $k + 1
    set k = "$&next"
    if ($fin eq 0) and ($k eq 14)
      let mid = ($lo + $hi) / 2
      set result = "$&mid"
      set fin = 1
    end
  end
  if $pr eq 0
    set low = $result
  else
    set high = $result
  end
end
let prior_low_mv = $low * 1000
let prior_high_mv = $high * 1000
let history_mv = (prior_high_mv - prior_low_mv) / 2
print prior_low_mv
print prior_high_mv
print history_mv
.endc
.end
