* delay : sense amplifier SAEN to output delay, both data
* ----------------------------------------------------------------------------
* Each delay runs from SAEN at 50 % to an output's 50 % crossing in its own
* direction, and delay_ps is the greatest of the four, which times the later
* output of the slower read. An output that does not cross within the
* window, crosses ahead of SAEN or crosses back is an error, and the run then
* prints no figure.

X1 BL BLB SAEN OUT OUTB VDD VSS sense_amp
VDD VDD 0 {vdd}
VSS VSS 0 0
C1 OUT 0 10f
C2 OUTB 0 10f

* ============================================================================
* Stimulus: prior senses at 0.6 and 7.15 ns, reads at 4.1 and 10.65 ns
* ============================================================================
* Data 1 (BL above BLB) is read after a full-swing sense of data 0, and
* data 0 after one of data 1. The prior senses follow benches/offset.sp. The
* low bitline settles 0.5 ns ahead of SAEN, SAEN is held 1.5 ns, and SA0 and
* SAB0 then precharge for 1.95 ns. SAEN is held 2.5 ns in each read, twice
* the 1.13 ns that the slowest amplifier measured so far (the NAND2 latch of
* commit 36422ef) took to its later output at ss_hot.

.param differential = 0.1
VBL  BL  0 PWL(0 {vdd} 0.05n {vdd} 0.1n 0 2.1n 0 2.15n {vdd} 8.65n {vdd} 8.7n {vdd - differential})
VBLB BLB 0 PWL(0 {vdd} 2.1n {vdd} 2.15n {vdd - differential} 6.6n {vdd - differential} 6.65n 0 8.65n 0 8.7n {vdd})
VSAEN SAEN 0 PWL(0 0 0.6n 0 0.65n {vdd} 2.1n {vdd} 2.15n 0 4.1n 0 4.15n {vdd} 6.6n {vdd} 6.65n 0
+                7.15n 0 7.2n {vdd} 8.65n {vdd} 8.7n 0 10.65n 0 10.7n {vdd} 13.15n {vdd})

.control
set num_threads=1
tran 5p 13.15n
meas tran vsup find v(VDD) at=0.1n
let half = vsup / 2
let band = vsup / 10
set half = "$&half"
let worst = 0

foreach read 1 0

  * Rail check 50 ps ahead of the SAEN edge, window to its fall
  if $read eq 1
    set check = 4.05e-9
    set stop = 6.6e-9
  else
    set check = 10.6e-9
    set stop = 13.15e-9
  end
  let enable = 0
  meas tran enable when v(SAEN)=$half rise=1 from=$check to=$stop
  if enable lt $check
    echo "error: SAEN did not reach 50 % in the read of $read"
    quit 1
  end

  foreach side 1 0
    if $side eq 1
      setcs node = OUT
      set name = read{$read}_out_ps
    else
      setcs node = OUTB
      set name = read{$read}_outb_ps
    end
    * OUT rises in the read of 1 and OUTB in the read of 0
    if $side eq $read
      set start = low
      set way = rise
      set extreme = min
      let sign = 1
    else
      set start = high
      set way = fall
      set extreme = max
      let sign = -1
    end

    * prior state
    meas tran level find v($node) at=$check
    let atrail = abs(level - (1 - sign) / 2 * vsup) lt band
    if atrail eq 0
      echo "error: the prior state is not at a rail before the read of $read ($node not $start)"
      quit 1
    end

    * crossing in its own direction
    let cross = 0
    meas tran cross when v($node)=$half $way=1 from=$check to=$stop
    if cross lt $check
      echo "error: $node did not $way in the read of $read"
      quit 1
    end
    if cross lt enable
      echo "error: $node crossed 50 % ahead of SAEN in the read of $read"
      quit 1
    end

    * A return counts once it is 1 mV past 50 %, because the crossing point
    * itself can sit at 50 % within rounding.
    set from = "$&cross"
    meas tran back $extreme v($node) from=$from to=$stop
    if sign * (back - half) lt -1e-3
      echo "error: $node crossed the wrong way after switching in the read of $read"
      quit 1
    end

    let $name = (cross - enable) * 1e12
    if $name gt worst
      let worst = $name
    end
  end
end

let delay_ps = worst
print read1_out_ps
print read1_outb_ps
print read0_out_ps
print read0_outb_ps
print delay_ps
.endc
.end
