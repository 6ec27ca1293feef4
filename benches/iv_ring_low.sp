* inv_ring_low devices at tt: sweeps for the hand calculation of VM
* vm_hand.py writes this deck with the sizes from the reference netlist of inv_ring_low.
.lib cornerMOSlv.lib mos_tt
.temp 27
VDD vdd 0 1.2
VGN gn 0 0
VDN dn 0 0.05
XMN dn gn 0 0 sg13_lv_nmos w={nmos_w} l={nmos_l} ng={nmos_ng}
VGP gp 0 1.2
VDP dp 0 1.15
XMP dp gp vdd vdd sg13_lv_pmos w={pmos_w} l={pmos_l} ng={pmos_ng}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* linear region, 50 mV on the drain
dc VGN 0 1.2 0.005
wrdata n_lin.txt v(dn) i(VDN)
dc VGP 0 1.2 0.005
wrdata p_lin.txt v(dp) i(VDP)

* saturation on a grid of drain biases
* Both drains step over 0.3 to 0.9 V, so the drain drive of either device does too.
dc VGN 0 1.2 0.01 VDN 0.3 0.9 0.1
wrdata n_sat.txt v(dn) i(VDN)
dc VGP 0 1.2 0.01 VDP 0.3 0.9 0.1
wrdata p_sat.txt v(dp) i(VDP)
.endc
.end
