* rppd cells: DC resistance with 100 mV across, body at ground
Vbias p 0 0.1
Vseg1 p seg1 0
Xseg1 seg1 0 0 rppd_1seg
Vseg8 p seg8 0
Xseg8 seg8 0 0 rppd_8seg

.control
set num_threads=1
op
let seg1 = v(p) / i(Vseg1)
let seg8 = v(p) / i(Vseg8)
echo "r_rppd_1seg_ohm = $&seg1"
echo "r_rppd_8seg_ohm = $&seg8"
.endc
.end
