* C1 candidates: capacitance at 1 MHz from the AC current into node 4
* The MOS candidate is read at 1.2 V, the bias of its record's nominal value, and again at 0.6 V,
* near the switching point of inverter 3 where node 4 sits in the oscillator.
Vmos n4_mos 0 dc 1.2 ac 1
Xmos n4_mos 0 c1_mos
Vmim n4_mim 0 dc 0 ac 1
Xmim n4_mim 0 c1_mim

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_mos = -imag(i(Vmos)) / (2 * pi * 1meg) * 1e15
let c_mim = -imag(i(Vmim)) / (2 * pi * 1meg) * 1e15
echo "c1_mos_ff = $&c_mos"
echo "c1_mim_ff = $&c_mim"
destroy

alter Vmos dc = 0.6
ac lin 1 1meg 1meg
let c_low = -imag(i(Vmos)) / (2 * pi * 1meg) * 1e15
echo "c1_mos_0v6_ff = $&c_low"
.endc
.end
