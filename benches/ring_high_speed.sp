* inv_ring_high against longer-NMOS inverters of the same VM, each into one inv_ring_high
Vdd vdd 0 {vdd}
Vin a 0 dc 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)

* the cell, NMOS 0.5 / 0.13 um and PMOS 2 x 1.0 / 0.13 um
Xcell a y_cell vdd 0 inv_ring_high
Xload_cell y_cell z_cell vdd 0 inv_ring_high

* PMOS of 1.0, 0.8 and 0.6 / 0.13 um, with the NMOS length that brings VM back to the cell's at tt
XN1u0 y_p1u0 a 0 0 sg13_lv_nmos w=0.5u l=2.10u ng=1
XP1u0 y_p1u0 a vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
Xload_p1u0 y_p1u0 z_p1u0 vdd 0 inv_ring_high
XN0u8 y_p0u8 a 0 0 sg13_lv_nmos w=0.5u l=2.79u ng=1
XP0u8 y_p0u8 a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
Xload_p0u8 y_p0u8 z_p0u8 vdd 0 inv_ring_high
XN0u6 y_p0u6 a 0 0 sg13_lv_nmos w=0.5u l=4.04u ng=1
XP0u6 y_p0u6 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xload_p0u6 y_p0u6 z_p0u6 vdd 0 inv_ring_high

.control
* switching points
dc Vin 0 1.2 0.5m
meas dc vm_cell find v(a) when v(y_cell)=v(a)
meas dc vm_p1u0 find v(a) when v(y_p1u0)=v(a)
meas dc vm_p0u8 find v(a) when v(y_p0u8)=v(a)
meas dc vm_p0u6 find v(a) when v(y_p0u6)=v(a)

* delays at 0.6 V, 100 ps input edges
* Control lines do not see {vdd}, so the sweep and the thresholds are written for 1.2 V.
tran 1p 12n
meas tran fall_cell trig v(a) val=0.6 rise=1 targ v(y_cell) val=0.6 fall=1
meas tran rise_cell trig v(a) val=0.6 fall=1 targ v(y_cell) val=0.6 rise=1
meas tran fall_p1u0 trig v(a) val=0.6 rise=1 targ v(y_p1u0) val=0.6 fall=1
meas tran rise_p1u0 trig v(a) val=0.6 fall=1 targ v(y_p1u0) val=0.6 rise=1
meas tran fall_p0u8 trig v(a) val=0.6 rise=1 targ v(y_p0u8) val=0.6 fall=1
meas tran rise_p0u8 trig v(a) val=0.6 fall=1 targ v(y_p0u8) val=0.6 rise=1
meas tran fall_p0u6 trig v(a) val=0.6 rise=1 targ v(y_p0u6) val=0.6 fall=1
meas tran rise_p0u6 trig v(a) val=0.6 fall=1 targ v(y_p0u6) val=0.6 rise=1
let fall_ratio_p1u0 = fall_p1u0 / fall_cell
let fall_ratio_p0u8 = fall_p0u8 / fall_cell
let fall_ratio_p0u6 = fall_p0u6 / fall_cell
let mean_ratio_p1u0 = (fall_p1u0 + rise_p1u0) / (fall_cell + rise_cell)
let mean_ratio_p0u8 = (fall_p0u8 + rise_p0u8) / (fall_cell + rise_cell)
let mean_ratio_p0u6 = (fall_p0u6 + rise_p0u6) / (fall_cell + rise_cell)
echo "fall_ratio_p1u0 = $&fall_ratio_p1u0"
echo "fall_ratio_p0u8 = $&fall_ratio_p0u8"
echo "fall_ratio_p0u6 = $&fall_ratio_p0u6"
echo "mean_ratio_p1u0 = $&mean_ratio_p1u0"
echo "mean_ratio_p0u8 = $&mean_ratio_p0u8"
echo "mean_ratio_p0u6 = $&mean_ratio_p0u6"
.endc
.end
