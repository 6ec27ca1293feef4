* inv_ring_low input capacitance over bias and crossover current at VM
Vdd vdd 0 {vdd}
Vin a 0 dc 0 ac 1
Xdut a y vdd 0 inv_ring_low

.control
* input capacitance at 1 MHz, 0.5 to 0.8 V in 1 mV steps
* The output is left open, so the Miller part is included. The peak is about 10 mV wide, hence the fine step.
let cin_min = 1e6
let cin_max = 0
let cin_peak = 0
let step = 0
while step <= 300
  let bias = 0.5 + step * 1m
  alter Vin dc = $&bias
  ac lin 1 1meg 1meg
  let cin = -imag(i(Vin)) / (2 * pi * 1meg) * 1e12
  if cin < const.cin_min
    let const.cin_min = cin
  end
  if cin > const.cin_max
    let const.cin_max = cin
    let const.cin_peak = bias
  end
  destroy
  let step = step + 1
end
echo "cin_min_pf = $&cin_min"
echo "cin_max_pf = $&cin_max"
echo "cin_peak_v = $&cin_peak"

* crossover current at VM
dc Vin 0 1.2 0.5m
meas dc vm find v(a) when v(y)=v(a)
let supply_ua = -i(Vdd) * 1e6
meas dc crossover_ua find supply_ua when v(y)=v(a)
.endc
.end
