* supply_clamp sizing at tt: off-current of the clamp NMOS, the sized clamp's leakage, drive and pulse
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param fingers=40 length=0.13 finger=50

* sized schematic, ports VDD and VSS
.subckt supply_clamp VDD VSS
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
XC0_0 VSS RC VSS VSS sg13_lv_nmos w=5u l=4u ng=1
XC0_1 VSS RC VSS VSS sg13_lv_nmos w=5u l=4u ng=1
XMN GATE RC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP GATE RC VDD VDD sg13_lv_pmos w=80u l=0.13u ng=4
XMC VDD GATE VSS VSS sg13_lv_nmos w=1000u l=0.13u ng=80
.ends

* 2,000 um of clamp NMOS, and one finger
Vwide wide 0 1.2
Xwide wide 0 0 0 sg13_lv_nmos w=2000u l={length * 1u} ng={fingers}
Vone one 0 1.2
Xone one 0 0 0 sg13_lv_nmos w={finger * 1u} l=0.13u ng=1

* one 12.5 um finger with gate and drain together
Vdrive drive 0 1.2
Xdrive drive drive 0 0 sg13_lv_nmos w=12.5u l=0.13u ng=1

* the sized clamp, at the supply and in the pulse
Vdd vdd 0 1.2
Xclamp vdd 0 supply_clamp
Besd 0 esd i = 1.33 * min(time / 2n, 1) * exp(-max(time - 2n, 0) / 150n)
Xesd esd 0 supply_clamp

.control
set num_threads=1

foreach length 0.13 0.18 0.25
  alterparam length=$length
  reset
  op
  let wide_na = -i(Vwide) * 1e9
  echo "2000 um in 40 fingers, l = $length um: $&wide_na nA"
end
alterparam length=0.13
alterparam fingers=200
reset
op
let wide_na = -i(Vwide) * 1e9
echo "2000 um in 200 fingers, l = 0.13 um: $&wide_na nA"

foreach finger 1 5 10 12.5 20 50
  alterparam finger=$finger
  reset
  op
  let per_um = -i(Vone) * 1e12 / $finger
  echo "one finger of $finger um: $&per_um pA/um"
end

* sized clamp at 1.2 V, with the currents of its devices
op
let leak_na = -i(Vdd) * 1e9
let drop_mv = (v(vdd) - v(xclamp.rc)) * 1e3
echo "sized clamp: $&leak_na nA, RC node $&drop_mv mV below the supply"
show n.xclamp.xmc.nsg13_lv_nmos n.xclamp.xmp.nsg13_lv_pmos n.xclamp.xmn.nsg13_lv_nmos : ids igs igd
show n.xclamp.xc0_0.nsg13_lv_nmos n.xclamp.xc0_1.nsg13_lv_nmos : igs igd

dc Vdrive 1.2 3.0 1.8
let slope = (i(Vdrive)[0] - i(Vdrive)[1]) / 1.8 / 12.5 * 1e3
echo "drive gained from 1.2 to 3.0 V: $&slope mA/um per V"

* peak at three steps, and the gate's release in the long run
foreach step 0.1n 0.01n 0.005n
  tran $step 50n 0 $step
  let peak = vecmax(v(esd))
  echo "peak with $step steps: $&peak V"
end
tran 0.5n 2u 0 0.5n
meas tran release when v(xesd.gate)=0.3 fall=last
.endc
.end
