* vcro tuning: PRF against VCTRL on the extracted cell with its load in the emitter

* VCCA and VCCB through the probe needle, decoupled after it
* MIM arrays decouple the supplies because a moscap_8x8 is 64 devices, and four of them made
* every 5 ps step about 18 times slower than the ring alone.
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
Vctrl_dac vctrl_dac 0 0
Rctrl_dac vctrl_dac vctrl 10k

Xvcro vcca 0 vctrl n3 vcro

* node-3 load: the buffer's regenerating inverter and the test buffer's input
Xregen n3 n3_regen vccb 0 inv_x1
Xtest n3 n3_test vccb 0 inv_x1

.ic v(xvcro.n4)=0

* largest step: 20 ps gave the verdicts of 5 ps at seven corners (vcro note)
.param tmax = 20p
.csparam tmax = {tmax}

* lowest PRF swept (Hz); a lower floor reaches the stop outside CI
.param floor_hz = 10e6
.csparam floor_hz = {floor_hz}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8

* sweep plan, kept in the const plot so that it outlives each run's plot
* The sweep ends below the floor, because each 5 mV step below it costs more simulated time than
* the rest of the corner. viefold/tuning.py holds the same floor.
* phase 0 takes coarse steps, 1 fine steps, 2 fine steps back towards 0 V, and 3 ends the sweep
setplot const
let floor_prf = $&floor_hz
let cap = 14 / floor_prf
let switch = 100e6
let coarse = 0.02
let fine = 0.005
let vdd = 0
let vm3 = 0
let half = 0
let vc = 0
let phase = 0
let guess = 4n
let limit = cap
let mark = 0
let busy = 0
let rises = 0
let first = 0
let last = 0
let now = 0
let estimate = 0
let ok = 0
let prf = 0
let period = 0
let last_good = 0
let last_good_period = 0
let last_good_prf = 0
let lowest = 1e12
let fine_top = 0
let held = 0
let index = 0
let coarse_prf = vector(64) * 0

* balance point: op ignores the .ic, so node 4 sits where the loop balances, next to VM3
op
let vdd = v(vcca_probe)
let vm3 = v(xvcro.n4)
let half = v(vccb_probe) / 2
echo "vm3_v = $&vm3"
wrdata tuning_balance.txt v(xvcro.n4) v(vcca_probe) v(vccb_probe)
destroy all

while phase < 3
  alter vctrl_dac dc = vc

  * run until half a period after the ninth regenerated rising edge of node 3, or until the window ends
  * The regenerated node counts here because node 3 itself sags through 90 % of VCCA while
  * M0 charges node 4. The post script counts full swings.
  let mark = 9.5 * guess
  if mark > limit
    let mark = limit
  end
  stop when time > $&mark
  save time v(n3) v(xvcro.n4) v(n3_regen) v(vctrl_dac)
  tran $&tmax $&limit 0 $&tmax
  let busy = 1
  while busy > 0
    let n = length(time)
    let high = v(n3_regen) lt half
    let step = high[1,n-1] - high[0,n-2]
    let rises = (mean(abs(step)) * (n - 1) + high[n-1] - high[0]) / 2
    let up = step gt 0.5
    let stamp = time[1,n-1] * up
    let last = vecmax(stamp)
    let first = vecmin(stamp + (1 - up))
    let now = time[n-1]
    if rises >= 2
      let estimate = (last - first) / (rises - 1)
    end
    if (rises >= 9 & now >= last + estimate / 2) | now >= limit * 0.999
      let busy = 0
    else
      if rises >= 2
        let mark = last + (9.5 - rises) * estimate
      else
        let mark = now + 2 * guess
      end
      if mark < now + guess / 2
        let mark = now + guess / 2
      end
      if mark > limit
        let mark = limit
      end
      * delete all also drops the save list, so every vector would be kept
      delete all
      save time v(n3) v(xvcro.n4) v(n3_regen) v(vctrl_dac)
      stop when time > $&mark
      resume
    end
  end
  delete all

  set tag = "$&index"
  set name = tuning_{$tag}.txt
  wrdata $name v(n3) v(xvcro.n4) v(n3_regen) v(vctrl_dac)
  let ok = rises >= 9
  let prf = 0
  if ok
    let period = (last - first) / (rises - 1)
    let prf = 1 / period
  end
  echo "point $&index at $&vc V: $&rises regenerated edges by $&now s"
  destroy all
  let index = index + 1

  * next point
  if phase = 0
    if ok & (prf >= switch | vc = 0)
      let last_good = vc
      let last_good_period = period
      let last_good_prf = prf
      let coarse_prf[floor(vc / coarse + 0.5)] = prf
    end
    if ok & prf >= switch & vc + coarse < vdd
      let guess = period
      let limit = cap
      if 20 * period < cap
        let limit = 20 * period
      end
      let vc = vc + coarse
    else
      if vc = 0 & ok = 0
        let phase = 3
      else
        let fine_top = last_good
        let lowest = last_good_prf
        let guess = last_good_period
        let limit = cap
        if 20 * last_good_period < cap
          let limit = 20 * last_good_period
        end
        let vc = last_good + fine
        let phase = 1
      end
    end
  else
    if phase = 1
      if ok
        if prf < lowest
          let lowest = prf
        end
        let guess = period
      end
      if ok & prf >= floor_prf & vc + fine < vdd
        let limit = cap
        if 20 * period < cap
          let limit = 20 * period
        end
        let vc = vc + fine
      else
        let phase = 3
        if last_good_prf < 10 * lowest
          let phase = 2
          let vc = fine_top - fine
          let guess = last_good_period
          let limit = cap
        end
      end
    else
      * back to ten times the lowest PRF, skipping points the coarse sweep holds
      if ok
        let guess = period
      end
      if prf >= 10 * lowest | vc < fine / 2
        let phase = 3
      else
        let vc = vc - fine
        let held = floor(vc / coarse + 0.5)
        if abs(vc - held * coarse) < 1e-6
          if coarse_prf[held] >= 10 * lowest
            let phase = 3
          end
          let vc = vc - fine
        end
        if vc < -fine / 2
          let phase = 3
        end
      end
    end
  end
end
.endc
.end
