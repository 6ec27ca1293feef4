* vcro stop: the lowest VCTRL at which the kicked ring gives no pulse for 2 us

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

Vctrl_dac vctrl_dac 0 0
Rctrl_dac vctrl_dac vctrl 10k

Xvcro vcca 0 vctrl n3 vcro
Xregen n3 n3_regen vccb 0 inv_x1
Xtest n3 n3_test vccb 0 inv_x1

.ic v(xvcro.n4)=0

.param tmax = 20p
.csparam tmax = {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8

* 20 mV steps up from 0 V until a point stays quiet for the whole window, then 5 mV steps
* up from the last point that ran. A running point ends half a period after its fourth
* regenerated edge. viefold/tuning.py holds the same window.
setplot const
let window = 2u
let coarse = 0.02
let fine = 0.005
let vc = 0
let vdd = 0
let phase = 0
let last_run = 0
let index = 0
let half = 0
let guess = 4n
let mark = 0
let busy = 0
let rises = 0
let first = 0
let last = 0
let now = 0
let estimate = 0

op
let vdd = v(vcca_probe)
let half = v(vccb_probe) / 2
wrdata tuning_balance.txt v(xvcro.n4) v(vcca_probe) v(vccb_probe)
destroy all

while phase < 2
  alter vctrl_dac dc = vc
  let mark = 4.5 * guess
  if mark > window
    let mark = window
  end
  save time v(n3) v(xvcro.n4) v(n3_regen) v(vctrl_dac)
  stop when time > $&mark
  tran $&tmax $&window 0 $&tmax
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
    if rises > 1.5
      let estimate = (last - first) / (rises - 1)
    end
    if (rises > 3.5 & now >= last + estimate / 2) | now >= window * 0.999
      let busy = 0
    else
      if rises > 1.5
        let mark = last + (4.5 - rises) * estimate
      else
        let mark = now + 2 * guess
      end
      if mark < now + guess / 2
        let mark = now + guess / 2
      end
      if mark > window
        let mark = window
      end
      * delete all also drops the save list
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
  echo "point $&index at $&vc V: $&rises regenerated edges by $&now s"
  destroy all
  let index = index + 1

  if rises > 0.5
    let last_run = vc
    if rises > 1.5
      let guess = estimate
    end
    if phase = 0
      let vc = vc + coarse
    else
      let vc = vc + fine
    end
  else
    if phase = 0 & vc > 0
      let phase = 1
      let vc = last_run + fine
    else
      let phase = 2
    end
  end
  if vc > vdd
    let phase = 2
  end
end
.endc
.end
