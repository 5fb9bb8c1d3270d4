* power: mean supply current with the decision alternating every cycle
* ------------------------------------------------------------------
* power.sp   supply current of a toggling decision
* ------------------------------------------------------------------

.param vcm    = {vcm_frac * vdd}
.param tclk   = {tclk_ns * 1e-9}
.param dv     = 10m
.param settle = 2
.param count  = 20

* supplies and clock, rising at the middle of each period
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} {tclk / 2 - 1n} 2n 2n {tclk / 2 - 2n} {tclk})
vperiod period 0 {tclk}
vwindow window 0 {settle}
vcount  count  0 {count}

* inputs swap a quarter period before each rising edge
vinp inp 0 pulse({vcm + dv / 2} {vcm - dv / 2} {tclk / 4} 1n 1n {tclk - 1n} {2 * tclk})
vinn inn 0 pulse({vcm - dv / 2} {vcm + dv / 2} {tclk / 4} 1n 1n {tclk - 1n} {2 * tclk})

xdut clk inp inn q qb vdd vss phase_sampler
cq  q  0 5f
cqb qb 0 5f

.tran 0.1n {(settle + count + 0.25) * tclk}

.control
run
let half = v(vdd)[0] / 2
let tclk = v(period)[0]
let first = v(window)[0]
let last = first + v(count)[0]

* A cycle toggles when Q and QB, read at its falling edge, are complementary and both
* differ from the previous cycle's reading. The supply figure is printed only when
* every cycle of the window toggled, because a stuck output draws about half.
let k = first
let fall = k * tclk
meas tran q_then find v(q) at=$&fall
meas tran qb_then find v(qb) at=$&fall
let toggles = 0
while k lt last
  let fall = (k + 1) * tclk
  meas tran q_now find v(q) at=$&fall
  meas tran qb_now find v(qb) at=$&fall
  let high = q_now gt half
  let complementary = high ne (qb_now gt half)
  let changed = (high ne (q_then gt half)) * ((qb_now gt half) ne (qb_then gt half))
  let toggles = toggles + complementary * changed
  let q_then = q_now
  let qb_then = qb_now
  let k = k + 1
end
let missing_toggles = v(count)[0] - toggles

let from = first * tclk
let to = last * tclk
meas tran i_vdd avg i(vvdd) from=$&from to=$&to
let i_window_ua = -i_vdd * 1e6
echo "missing_toggles = $&missing_toggles"
if missing_toggles eq 0
  echo "i_supply_ua = $&i_window_ua"
else
  echo "i_untoggled_ua = $&i_window_ua"
end
.endc

.end
