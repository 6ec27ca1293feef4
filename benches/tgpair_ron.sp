* tgpair cells: on-resistance of the selected gate with 10 mV across it, centred on half the supply
Vdd vdd 0 {vdd}
Vin in 0 {vdd / 2 + 0.005}
Vout out 0 {vdd / 2 - 0.005}
Vmid mid 0 {vdd / 2}

* SEL low selects IN0 and SEL high selects IN1; the other input waits at half the supply
Vf1_in0 in f1_in0 0
Xf1_in0 f1_in0 mid out 0 vdd 0 tgpair_f1
Vf1_in1 in f1_in1 0
Xf1_in1 mid f1_in1 out vdd vdd 0 tgpair_f1
Vf4_in0 in f4_in0 0
Xf4_in0 f4_in0 mid out 0 vdd 0 tgpair_f4
Vf4_in1 in f4_in1 0
Xf4_in1 mid f4_in1 out vdd vdd 0 tgpair_f4

.control
set num_threads=1
op
let f1_in0 = (v(in) - v(out)) / i(Vf1_in0)
let f1_in1 = (v(in) - v(out)) / i(Vf1_in1)
let f4_in0 = (v(in) - v(out)) / i(Vf4_in0)
let f4_in1 = (v(in) - v(out)) / i(Vf4_in1)
echo "ron_tgpair_f1_in0_ohm = $&f1_in0"
echo "ron_tgpair_f1_in1_ohm = $&f1_in1"
echo "ron_tgpair_f4_in0_ohm = $&f4_in0"
echo "ron_tgpair_f4_in1_ohm = $&f4_in1"
.endc
.end
