* inv_out: PMOS drop while returning charge, and OUT with the NMOS on into 50 ohm
Vdd vdd 0 {vdd}

* input low, OUT sourcing a DC current
Voff a_off 0 0
Xoff a_off out_off vdd 0 inv_out
Iload out_off 0 0

* input high, OUT through 50 ohm to the supply
Von a_on 0 {vdd}
Xon a_on out_on vdd 0 inv_out
Rterm out_on vdd 50

.dc Iload 0 1m 10u
.meas dc pmos_drop_mv find par('(v(vdd) - v(out_off)) * 1000') at=0.5m
.meas dc out_on_v find v(out_on) at=0.5m
.end
