* amp with the SA0 half taken out
.subckt amp BL BLB SAEN VDD VSS
R1 SAB0__a_30_20t0 SAB0__a_30_20n1 12.5
* coupled to each other
* inside one net, left out
Cw3 sab0__a_30_20t0 SAB0__a_30_20n1 1.0e-18
* supplies, in pieces on one side and whole on the other
Cw6 SAB0__a_30_20t0 VDD 1.5e-16
Cw8 SAB0__a_30_20n1 VSS
+ 1.25e-17
Cw10 0 SAB0__a_30_20t1 0.008fF
* enable, own partner
Cw12 SAB0__a_30_20t0 SAEN 2.0e-17
Cw14 SAB0__a_30_20n1 SAENB__a_50_60t2 7.5e-18
* inverter outputs and bitlines, each against its partner
Cw16 SAB0__a_30_20t1 SB__a_32_70t0 3.0e-17
Cw18 SAB0__a_30_20t1 S__a_12_70t0 5.0e-18
Cw20 SAB0__a_30_20t0 BLB__label1xt0 6.0e-17
* nets apart from the pair
Cw21 S__a_12_70t0 VDD 4.0e-17
Cw22 BL__label0xt0 BLB__label1xt0 1.0e-17
.ends amp
