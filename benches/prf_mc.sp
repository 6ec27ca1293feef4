* prf_mc: PRF of the extracted vcro under device mismatch, VCTRL at the tt 100 MHz setting

* supplies as in the tuning bench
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

* VCTRL at the tt 100 MHz setting, through the DAC's 10 kOhm and decoupled inside vcro
* 0.295 V gave 99.41 MHz on the extracted cell with its own decap, without mismatch, in
*   signoff sim signoff/uwb_emitter.toml prf_mc --corner tt --samples 0 --at vctrl=0.29,0.295,0.3
.param vctrl = 0.295
Vctrl_dac vctrl_dac 0 {vctrl}
Rctrl_dac vctrl_dac vctrl 10k

Xvcro vcca 0 vctrl n3 vcro
Xregen n3 n3_regen vccb 0 inv_x1
Xtest n3 n3_test vccb 0 inv_x1

.ic v(xvcro.n4)=0

* largest step, as in the tuning bench
.param tmax = 20p
.csparam tmax = {tmax}

.control
set num_threads=1
tran $&tmax 200n 0 $&tmax

* three periods discarded, eight measured; a sample that stops or loses full swing prints nothing
let full = 0.9 * v(vcca_probe)[0]
let empty = 0.1 * v(vcca_probe)[0]
meas tran t_first when v(n3)=0.6 rise=4
meas tran t_last when v(n3)=0.6 rise=12
meas tran n3_high max v(n3) from=t_first to=t_last
meas tran n3_low min v(n3) from=t_first to=t_last
if n3_high > full
  if n3_low < empty
    let prf = 8 / (t_last - t_first) / 1e6
    echo "prf_mhz = $&prf"
    meas tran q_vcca integ i(vcca_probe) from=t_first to=t_last
    let ring_energy = -q_vcca * v(vcca_probe)[0] / 8 * 1e12
    echo "ring_energy_pj = $&ring_energy"
  end
end
.endc
.end
