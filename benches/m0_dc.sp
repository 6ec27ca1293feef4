* vcro hand model: M0 alone over the discharge of node 4, and the rest of node 4's load
* The sizes come as .param lines from the vcro netlist that the bench is given.
Vcca vcca 0 {vdd}

* M0 as drawn in vcro, drain on node 3 held low, NWell on VCCA
Vn4 n4 0 dc 0.8 ac 1
Vvctrl vctrl 0 0
Vn3 n3 0 0
XM0 n3 vctrl n4 vcca sg13_lv_pmos w={m0_w} l={m0_l} ng={m0_ng}

* inverter 3 into inverter 1 as drawn in vcro, driven on node 4
Vramp n4_load 0 dc 0 pwl(0 1.2 2n 1.2 62n 0)
XN3 n1_load n4_load 0 0 sg13_lv_nmos w={n3_w} l={n3_l} ng={n3_ng}
XP3 n1_load n4_load vcca vcca sg13_lv_pmos w={p3_w} l={p3_l} ng={p3_ng}
XN1 n2_load n1_load 0 0 sg13_lv_nmos w={n1_w} l={n1_l} ng={n1_ng}
XP1 n2_load n1_load vcca vcca sg13_lv_pmos w={p1_w} l={p1_l} ng={p1_ng}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=7

* drain current over source and gate
* The gate runs past the VCTRL range at both ends, so that every source level has the
* currents that the fit needs at every corner.
dc Vn4 0.4 1.2 10m Vvctrl -0.2 1.0 20m
wrdata m0_dc.txt v(n4) v(vctrl) i(Vn3)
let iref = i(Vn3)
meas dc m0_ua_vs0v8_vg0 find iref at=0.8
let m0_ua = m0_ua_vs0v8_vg0 * 1e6
echo "m0_vs0v8_vg0_ua = $&m0_ua"
destroy

* M0's own capacitance on node 4 at 1 MHz
let vs = 0.4
while vs < 1.201
  alter Vn4 dc = vs
  let vg = 0
  while vg < 0.601
    alter Vvctrl dc = vg
    ac lin 1 1meg 1meg
    let c = -imag(i(Vn4)) / (2 * pi * 1meg)
    echo "$&vs $&vg $&c" >> m0_cap.txt
    destroy
    let vg = vg + 0.05
  end
  let vs = vs + 0.05
end

* switching point of inverter 3
dc Vramp 0 1.2 1m
meas dc vm3_v find v(n4_load) when v(n1_load)=v(n4_load)
wrdata inv3_dc.txt v(n1_load)
destroy

* node 4's load falling at 20 mV/ns, which takes in inverter 3's Miller part
tran 10p 62n 0 10p
wrdata load_cap.txt v(n4_load) v(n1_load) i(Vramp)
.endc
.end
