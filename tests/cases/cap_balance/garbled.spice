* amp with a capacitor whose value is garbled
.subckt amp BL BLB SAEN VDD VSS
X0 SA0__a_10_20t0 SAB0__a_30_20t0 VSS__label4xt0 VSS sg13_lv_nmos w=0.5u l=0.13u
X1 SAB0__a_30_20t1 SA0__a_10_20t1 VSS__label4xt1 VSS sg13_lv_nmos w=0.5u l=0.13u
R0 SA0__a_10_20t0 SA0__a_10_20n1 12.5
R1 SAB0__a_30_20t0 SAB0__a_30_20n1 12.5
* coupled to each other
Cw0 SA0__a_10_20t0 SAB0__a_30_20t0 2.5e-16
Cw1 SAB0__a_30_20t1 SA0__a_10_20t1 1.25e-16
* inside one net, left out
Cw2 SA0__a_10_20t0 SA0__a_10_20n1 4.0e-17
Cw3 sab0__a_30_20t0 SAB0__a_30_20n1 1.0e-18
* supplies, in pieces on one side and whole on the other
Cw4 SA0__a_10_20t0 VDD__label3xt0 1.0e-16
Cw5 SA0__a_10_20n1 VDD__label3xt1 5.0e-17
Cw6 SAB0__a_30_20t0 VDD 1.5e-16
Cw7 sa0__a_10_20t1 VSS 0.0125f
Cw8 SAB0__a_30_20n1 VSS
+ 1.25e-17
Cw9 SA0__a_10_20t0 0 8.0e-18
Cw10 0 SAB0__a_30_20t1 0.008fF
* enable, own partner
Cw11 SA0__a_10_20t0 SAEN__label2xt0 2.0e-17
Cw12 SAB0__a_30_20t0 SAEN 2.0e-17
Cw13 SA0__a_10_20n1 SAENB 7.5e-1.8
Cw14 SAB0__a_30_20n1 SAENB__a_50_60t2 7.5e-18
* inverter outputs and bitlines, each against its partner
Cw15 SA0__a_10_20t1 S__a_12_70t0 3.0e-17
Cw16 SAB0__a_30_20t1 SB__a_32_70t0 3.0e-17
Cw17 SA0__a_10_20t1 SB__a_32_70t0 5.0e-18
Cw18 SAB0__a_30_20t1 S__a_12_70t0 5.0e-18
Cw19 SA0__a_10_20t0 BL__label0xt0 6.0e-17
Cw20 SAB0__a_30_20t0 BLB__label1xt0 6.0e-17
* nets apart from the pair
Cw21 S__a_12_70t0 VDD 4.0e-17
Cw22 BL__label0xt0 BLB__label1xt0 1.0e-17
.ends amp
