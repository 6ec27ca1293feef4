* inv_ring_high against longer-NMOS inverters of the same VM, each into one inv_ring_high
Vdd vdd 0 {vdd}
Vin a 0 dc 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)

* the cell, NMOS 0.3 / 0.13 um and PMOS 10 x 3.0 / 0.13 um
Xcell a y_cell vdd 0 inv_ring_high
Xload_cell y_cell z_cell vdd 0 inv_ring_high

* PMOS 5, 4 and 3 x 3.0 / 0.13 um, with the NMOS length that brings VM back to the cell's
XN15 y_p15 a 0 0 sg13_lv_nmos w=0.3u l=1.20u ng=1
XP15 y_p15 a vdd vdd sg13_lv_pmos w=15u l=0.13u ng=5
Xload_p15 y_p15 z_p15 vdd 0 inv_ring_high
XN12 y_p12 a 0 0 sg13_lv_nmos w=0.3u l=1.56u ng=1
XP12 y_p12 a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
Xload_p12 y_p12 z_p12 vdd 0 inv_ring_high
XN9 y_p9 a 0 0 sg13_lv_nmos w=0.3u l=2.17u ng=1
XP9 y_p9 a vdd vdd sg13_lv_pmos w=9u l=0.13u ng=3
Xload_p9 y_p9 z_p9 vdd 0 inv_ring_high

.control
* switching points
dc Vin 0 1.2 0.5m
meas dc vm_cell find v(a) when v(y_cell)=v(a)
meas dc vm_p15 find v(a) when v(y_p15)=v(a)
meas dc vm_p12 find v(a) when v(y_p12)=v(a)
meas dc vm_p9 find v(a) when v(y_p9)=v(a)

* delays at 0.6 V, 100 ps input edges
* Control lines do not see {vdd}, so the sweep and the thresholds are written for 1.2 V.
tran 1p 12n
meas tran fall_cell trig v(a) val=0.6 rise=1 targ v(y_cell) val=0.6 fall=1
meas tran rise_cell trig v(a) val=0.6 fall=1 targ v(y_cell) val=0.6 rise=1
meas tran fall_p15 trig v(a) val=0.6 rise=1 targ v(y_p15) val=0.6 fall=1
meas tran rise_p15 trig v(a) val=0.6 fall=1 targ v(y_p15) val=0.6 rise=1
meas tran fall_p12 trig v(a) val=0.6 rise=1 targ v(y_p12) val=0.6 fall=1
meas tran rise_p12 trig v(a) val=0.6 fall=1 targ v(y_p12) val=0.6 rise=1
meas tran fall_p9 trig v(a) val=0.6 rise=1 targ v(y_p9) val=0.6 fall=1
meas tran rise_p9 trig v(a) val=0.6 fall=1 targ v(y_p9) val=0.6 rise=1
let fall_ratio_p15 = fall_p15 / fall_cell
let fall_ratio_p12 = fall_p12 / fall_cell
let fall_ratio_p9 = fall_p9 / fall_cell
let mean_ratio_p15 = (fall_p15 + rise_p15) / (fall_cell + rise_cell)
let mean_ratio_p12 = (fall_p12 + rise_p12) / (fall_cell + rise_cell)
let mean_ratio_p9 = (fall_p9 + rise_p9) / (fall_cell + rise_cell)
echo "fall_ratio_p15 = $&fall_ratio_p15"
echo "fall_ratio_p12 = $&fall_ratio_p12"
echo "fall_ratio_p9 = $&fall_ratio_p9"
echo "mean_ratio_p15 = $&mean_ratio_p15"
echo "mean_ratio_p12 = $&mean_ratio_p12"
echo "mean_ratio_p9 = $&mean_ratio_p9"
.endc
.end
