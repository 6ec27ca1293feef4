* switching point of every inverter cell
Vdd vdd 0 {vdd}
Vin a 0 0

Xring_high a y_ring_high vdd 0 inv_ring_high
Xring_low a y_ring_low vdd 0 inv_ring_low
Xout a y_out vdd 0 inv_out
Xx1 a y_x1 vdd 0 inv_x1
Xx4 a y_x4 vdd 0 inv_x4
Xx16 a y_x16 vdd 0 inv_x16

.dc Vin 0 {vdd} 0.5m
.meas dc vm_inv_ring_high find v(a) when v(y_ring_high)=v(a)
.meas dc vm_inv_ring_low find v(a) when v(y_ring_low)=v(a)
.meas dc vm_inv_out find v(a) when v(y_out)=v(a)
.meas dc vm_inv_x1 find v(a) when v(y_x1)=v(a)
.meas dc vm_inv_x4 find v(a) when v(y_x4)=v(a)
.meas dc vm_inv_x16 find v(a) when v(y_x16)=v(a)
.end
