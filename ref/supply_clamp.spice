* supply_clamp: RC-triggered clamp, rppd from VDD and MOS gate capacitor to VSS on RC, inverter from RC to GATE, 1000 um NMOS from VDD to VSS
.subckt supply_clamp VDD VSS
* trigger resistor, 40 rppd segments of 0.5 x 100 um in series
XR1 VDD R1 VSS rppd w=0.5u l=100u
XR2 R1 R2 VSS rppd w=0.5u l=100u
XR3 R2 R3 VSS rppd w=0.5u l=100u
XR4 R3 R4 VSS rppd w=0.5u l=100u
XR5 R4 R5 VSS rppd w=0.5u l=100u
XR6 R5 R6 VSS rppd w=0.5u l=100u
XR7 R6 R7 VSS rppd w=0.5u l=100u
XR8 R7 R8 VSS rppd w=0.5u l=100u
XR9 R8 R9 VSS rppd w=0.5u l=100u
XR10 R9 R10 VSS rppd w=0.5u l=100u
XR11 R10 R11 VSS rppd w=0.5u l=100u
XR12 R11 R12 VSS rppd w=0.5u l=100u
XR13 R12 R13 VSS rppd w=0.5u l=100u
XR14 R13 R14 VSS rppd w=0.5u l=100u
XR15 R14 R15 VSS rppd w=0.5u l=100u
XR16 R15 R16 VSS rppd w=0.5u l=100u
XR17 R16 R17 VSS rppd w=0.5u l=100u
XR18 R17 R18 VSS rppd w=0.5u l=100u
XR19 R18 R19 VSS rppd w=0.5u l=100u
XR20 R19 R20 VSS rppd w=0.5u l=100u
XR21 R20 R21 VSS rppd w=0.5u l=100u
XR22 R21 R22 VSS rppd w=0.5u l=100u
XR23 R22 R23 VSS rppd w=0.5u l=100u
XR24 R23 R24 VSS rppd w=0.5u l=100u
XR25 R24 R25 VSS rppd w=0.5u l=100u
XR26 R25 R26 VSS rppd w=0.5u l=100u
XR27 R26 R27 VSS rppd w=0.5u l=100u
XR28 R27 R28 VSS rppd w=0.5u l=100u
XR29 R28 R29 VSS rppd w=0.5u l=100u
XR30 R29 R30 VSS rppd w=0.5u l=100u
XR31 R30 R31 VSS rppd w=0.5u l=100u
XR32 R31 R32 VSS rppd w=0.5u l=100u
XR33 R32 R33 VSS rppd w=0.5u l=100u
XR34 R33 R34 VSS rppd w=0.5u l=100u
XR35 R34 R35 VSS rppd w=0.5u l=100u
XR36 R35 R36 VSS rppd w=0.5u l=100u
XR37 R36 R37 VSS rppd w=0.5u l=100u
XR38 R37 R38 VSS rppd w=0.5u l=100u
XR39 R38 R39 VSS rppd w=0.5u l=100u
XR40 R39 RC VSS rppd w=0.5u l=100u
* trigger capacitor, two NMOS gates of 5 x 4 um, source, drain and body on VSS
XC1 VSS RC VSS VSS sg13_lv_nmos w=5u l=4u ng=1
XC2 VSS RC VSS VSS sg13_lv_nmos w=5u l=4u ng=1
* inverter
XMN GATE RC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP GATE RC VDD VDD sg13_lv_pmos w=80u l=0.13u ng=4
* clamp NMOS, 80 fingers of 12.5 um
XMC VDD GATE VSS VSS sg13_lv_nmos w=1000u l=0.13u ng=80
.ends
