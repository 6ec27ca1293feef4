* supply_clamp: supply voltage in a human-body-model pulse, leakage, and the clamp's current on supply steps and at power-up
.param step=0.3 ramp=10u
.csparam supply={vdd}
.csparam step={step}
.csparam ramp={ramp}

* powered clamp at the supply voltage, which steps up by 100 mV in 1 ns at 10 ns
Vdd vdd 0 pwl(0 {vdd} 10n {vdd} 11n {vdd + 0.1})
Xrun vdd 0 supply_clamp

* unpowered clamp, 1.33 A rising in 2 ns and decaying with 150 ns into its VDD
Vesd_on esd_on 0 1
Besd 0 esd i = v(esd_on) * 1.33 * min(time / 2n, 1) * exp(-max(time - 2n, 0) / 150n)
Xesd esd 0 supply_clamp

.control
set num_threads=1
op
let leak = -i(Vdd) * 1e9
echo "leak_na = $&leak"

* The peak at the end of the rise needs 10 ps steps (0.1 ns reads 14 mV low),
* while the clamp's turn-off near 1 us only needs the long run.
tran 0.01n 50n 0 0.01n
let early_v = vecmax(v(esd))
let early_ma = vecmax(-i(Vdd)) * 1e3
set early_v = "$&early_v"
set early_ma = "$&early_ma"

tran 0.5n 2u 0 0.5n
let late_v = vecmax(v(esd))
let late_ma = vecmax(-i(Vdd)) * 1e3

* larger of the two runs
let peak = (late_v + $early_v + abs(late_v - $early_v)) / 2
let bounce = (late_ma + $early_ma + abs(late_ma - $early_ma)) / 2
echo "peak_v = $&peak"
echo "bounce_ma = $&bounce"

* the powered clamp alone from here, with the pulse switched off
alter vesd_on dc = 0

* supply step of {step} in 1 ns at 10 ns
* A triggered clamp's current peaks tens of ns after the edge, so 5 ns steps are enough.
let edge = 11n
let top = supply + step
alter @vdd[pwl] = [ 0 $&supply 10n $&supply $&edge $&top ]
tran 1n 1u 0 5n
let step_ma = vecmax(-i(Vdd)) * 1e3
echo "step_ma = $&step_ma"

* power-up from 0 V to the supply in {ramp}, and 1 us after it
let ramp_step = ramp / 200
let ramp_stop = ramp + 1u
alter @vdd[pwl] = [ 0 0 $&ramp $&supply ]
tran $&ramp_step $&ramp_stop 0 $&ramp_step
let ramp_ma = vecmax(-i(Vdd)) * 1e3
echo "ramp_ma = $&ramp_ma"
.endc
.end
