* ----------------------------------------------------------------------------
* garbled.sp : stand-in cut short inside a source line
* ----------------------------------------------------------------------------
.subckt sense_amp BL BLB SAEN OUT OUTB VDD VSS
VO  OUT  VSS PWL(0 0 4.49n 0 4.51n 1.2 11.05n 1.2 11.07n 0)
VOB OUTB VSS PWL(0 1.2 4.69n 1.2 4.71n
