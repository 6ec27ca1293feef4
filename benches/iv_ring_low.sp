* inv_ring_low devices at tt: sweeps for the hand calculation of VM
.lib cornerMOSlv.lib mos_tt
.temp 27
VDD vdd 0 1.2
VGN gn 0 0
VDN dn 0 0.05
XMN dn gn 0 0 sg13_lv_nmos w=1u l=4u ng=1
VGP gp 0 1.2
VDP dp 0 1.15
XMP dp gp vdd vdd sg13_lv_pmos w=14u l=4u ng=7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* linear region at 50 mV
dc VGN 0 1.2 0.001
wrdata n_lin.txt v(gn) i(VDN)
dc VGP 0 1.2 0.001
wrdata p_lin.txt v(gp) i(VDP)

* saturation at the simulated switching point, 0.64 V on both drains
alter VDN dc=0.64
alter VDP dc=0.64
dc VGN 0 1.2 0.001
wrdata n_sat.txt v(gn) i(VDN)
dc VGP 0 1.2 0.001
wrdata p_sat.txt v(gp) i(VDP)
.endc
.end
