* ----------------------------------------------------------------------------
* garbled.sp : stand-in cut short inside a source line
* ----------------------------------------------------------------------------
.subckt sense_amp BL BLB SAEN OUT OUTB VDD VSS
BEN  en   VSS V = max(0, min(1, v(SAEN) / v(VDD)))
CA   sa0  VSS 1f
CB   sab0 VSS 1f
BA   VSS  sa0  I = 1f * (1 - v(en)) * (v(BL) - v(sa0)) / 50p +
BB   VSS  sab0 I = 1f * (1 - v(en) * (v(BLB) - v(sab0)
