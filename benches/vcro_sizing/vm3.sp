* vcro sizing: switching points of inverters 1 to 3 and the crossover current of inverter 3, schematic only
.include setup.spice

Vcca vcca 0 {vdd}
Vcch vcch 0 {vdd}
Vin n4 0 0

XN3 n1 n4 0 0 sg13_lv_nmos w={low_n_f*low_n_w*1u} l={low_n_l*1u} ng={low_n_f}
XP3 n1 n4 vcca vcca sg13_lv_pmos w={low_p_f*low_p_w*1u} l={low_p_l*1u} ng={low_p_f}
XN1 n2 n4 0 0 sg13_lv_nmos w={high_n_f*high_n_w*1u} l={high_n_l*1u} ng={high_n_f}
XP1 n2 n4 vcch vcch sg13_lv_pmos w={high_p_f*high_p_w*1u} l={high_p_l*1u} ng={high_p_f}

.control
set num_threads=1
dc Vin 0 1.2 0.5m
meas dc vm3 find v(n4) when v(n1)=v(n4)
let supply = -i(vcca)
meas dc icross_a find supply at=$&vm3
meas dc vm_high find v(n4) when v(n2)=v(n4)
.endc
.end
