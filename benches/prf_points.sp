* vcro at one control voltage: node 3 and node 4 over settled periods, for the hand model
Vcca_probe vcca_probe 0 {vdd}
Lcca_needle vcca_probe vcca_needle 1n
Rcca_needle vcca_needle vcca 0.1
Xdecap_a1 vcca 0 mimcap_3x3
Xdecap_a2 vcca 0 mimcap_3x3
Xdecap_a3 vcca 0 mimcap_3x3
Vccb_probe vccb_probe 0 {vdd}
Lccb_needle vccb_probe vccb_needle 1n
Rccb_needle vccb_needle vccb 0.1
Xdecap_b1 vccb 0 mimcap_3x3

* VCTRL from a resistive DAC, decoupled inside vcro
Vctrl_dac vctrl_dac 0 {vctrl}
Rctrl_dac vctrl_dac vctrl 10k

Xvcro vcca 0 vctrl n3 vcro

* node-3 load: the buffer's regenerating inverter and the test buffer's input
Xregen n3 n3_regen vccb 0 inv_x1
Xtest n3 n3_test vccb 0 inv_x1

.ic v(xvcro.n4)=0

.csparam tstop={tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8
tran 5p $&tstop 0 5p
wrdata prf_points.txt v(n3) v(xvcro.n4) v(vctrl)
.endc
.end
