* decide: decision time and errors over stepped amplitudes and reversed inputs
* ------------------------------------------------------------------
* decide.sp   decision time and decision errors
* ------------------------------------------------------------------

.param vcm     = {vcm_frac * vdd}
.param tclk    = {tclk_ns * 1e-9}
.param e       = 1n
.param r       = {2 * vdd}
.param reverse = {3 * tclk / 4}

* inputs change a quarter period before each rising CLK edge, and the reversals
* come a quarter period after it, while CLK is high
.func sw(k) {k * tclk + tclk / 4}
.func rv(k) {k * tclk + reverse}

* supplies and clock; cycle k rises at (k + 1/2) tclk and falls at (k + 1) tclk
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} {tclk / 2 - 1n} 2n 2n {tclk / 2 - 2n} {tclk})
vperiod  period  0 {tclk}
vreverse reverse 0 {reverse}

* Cycle 0 presets a negative decision. 1 to 6 alternate 10 mV, 7 to 24 hold each sign
* for three cycles at 10 mV, 200 mV and rail to rail, and 25 to 28 reverse rail to rail
* while CLK is high. 29 to 50 step the amplitude from 10 mV to rail to rail, each sign
* after a decision of the other. A difference of r puts the inputs on the rails.
vdiff diff 0 pwl(0 {-r}
+ {sw(1)}  {-r}   {sw(1)+e}  10m    {sw(2)}  10m    {sw(2)+e}  -10m   {sw(3)}  -10m   {sw(3)+e}  10m
+ {sw(4)}  10m    {sw(4)+e}  -10m   {sw(5)}  -10m   {sw(5)+e}  10m    {sw(6)}  10m    {sw(6)+e}  -10m
+ {sw(7)}  -10m   {sw(7)+e}  10m    {sw(10)} 10m    {sw(10)+e} -10m   {sw(13)} -10m   {sw(13)+e} 200m
+ {sw(16)} 200m   {sw(16)+e} -200m  {sw(19)} -200m  {sw(19)+e} {r}    {sw(22)} {r}    {sw(22)+e} {-r}
+ {sw(25)} {-r}   {sw(25)+e} {r}    {rv(25)} {r}    {rv(25)+e} {-r}   {rv(26)} {-r}   {rv(26)+e} {r}
+ {rv(27)} {r}    {rv(27)+e} {-r}   {rv(28)} {-r}   {rv(28)+e} {r}
+ {sw(29)} {r}    {sw(29)+e} 10m    {sw(30)} 10m    {sw(30)+e} -10m   {sw(31)} -10m   {sw(31)+e} 20m
+ {sw(32)} 20m    {sw(32)+e} -20m   {sw(33)} -20m   {sw(33)+e} 50m    {sw(34)} 50m    {sw(34)+e} -50m
+ {sw(35)} -50m   {sw(35)+e} 100m   {sw(36)} 100m   {sw(36)+e} -100m  {sw(37)} -100m  {sw(37)+e} 150m
+ {sw(38)} 150m   {sw(38)+e} -150m  {sw(39)} -150m  {sw(39)+e} 200m   {sw(40)} 200m   {sw(40)+e} -200m
+ {sw(41)} -200m  {sw(41)+e} 250m   {sw(42)} 250m   {sw(42)+e} -250m  {sw(43)} -250m  {sw(43)+e} 300m
+ {sw(44)} 300m   {sw(44)+e} -300m  {sw(45)} -300m  {sw(45)+e} 400m   {sw(46)} 400m   {sw(46)+e} -400m
+ {sw(47)} -400m  {sw(47)+e} 500m   {sw(48)} 500m   {sw(48)+e} -500m  {sw(49)} -500m  {sw(49)+e} {r}
+ {sw(50)} {r}    {sw(50)+e} {-r})
binp inp 0 v = max(0, min(vdd, vcm + v(diff) / 2))
binn inn 0 v = max(0, min(vdd, vcm - v(diff) / 2))

xdut clk inp inn q qb vdd vss phase_sampler
cq  q  0 5f
cqb qb 0 5f

* Each measured signal is held low until 0.2 ns after the rising CLK edge and forced
* up 0.2 ns after the falling edge, so that every crossing measured below exists and a
* missed decision reads as late instead of failing the run. An output that is already
* correct at the edge crosses at once.
vopen  open  0 pulse(0 1 {tclk / 2 + 0.2n} 0.05n 0.05n {tclk / 2 + 1.8n} {tclk})
vforce force 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 1.3n {tclk})
bsp fsp 0 v = v(xdut.sap_buf) * v(open) + v(force)
bsn fsn 0 v = v(xdut.san_buf) * v(open) + v(force)
bq  fq  0 v = v(q) * v(open) + v(force)
bqb fqb 0 v = v(qb) * v(open) + v(force)

.tran 0.05n {52 * tclk}

.control
run
let half = v(vdd)[0] / 2
let tclk = v(period)[0]
let reverse = v(reverse)[0]

* 1 where INP starts above INN, and 1 where the inputs reverse while CLK is high
compose upward values 0 1 0 1 0 1 0 1 1 1 0 0 0 1 1 1 0 0 0 1 1 1 0 0 0 1 0 1 0
+ 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose flips values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let worst = 0
let errors = 0
let k = 1
while k lt 51
  let rise = (k + 0.5) * tclk
  let fall = (k + 1) * tclk
  let next = (k + 1.5) * tclk
  if upward[k] gt 0
    meas tran buffer when v(fsp)=$&half rise=1 td=$&rise
    meas tran cleared find v(xdut.sap_buf) at=$&rise
    meas tran before find v(q) at=$&rise
    meas tran output when v(fq)=$&half rise=1 td=$&rise
    meas tran good find v(q) at=$&fall
    meas tran bad find v(qb) at=$&fall
  else
    meas tran buffer when v(fsn)=$&half rise=1 td=$&rise
    meas tran cleared find v(xdut.san_buf) at=$&rise
    meas tran before find v(qb) at=$&rise
    meas tran output when v(fqb)=$&half rise=1 td=$&rise
    meas tran good find v(qb) at=$&fall
    meas tran bad find v(q) at=$&fall
  end

  * a decision needs the buffer, low at the edge, and, when it must change, the output,
  * both by the falling edge
  let decided = (cleared lt half) * (buffer le fall) * ((before gt half) + (output le fall) gt 0)
  let taken = buffer
  if before lt half
    let taken = output
  end
  let t_cycle = decided * (taken - rise) + (1 - decided) * tclk
  let wrong = (1 - decided) + (decided * ((good lt half) + (bad gt half) gt 0))

  * After a reversal only a change after the cycle's own decision counts. The window
  * opens 2 ns after the reversal, or 0.2 ns after the decision's crossing if that is
  * later, so the crossing itself is not read as a change.
  if flips[k] gt 0
    let start = k * tclk + reverse + 2e-9
    if taken + 0.2e-9 gt start
      let start = taken + 0.2e-9
    end
    if upward[k] gt 0
      meas tran good_low min v(q) from=$&start to=$&next
      meas tran bad_high max v(qb) from=$&start to=$&next
    else
      meas tran good_low min v(qb) from=$&start to=$&next
      meas tran bad_high max v(q) from=$&start to=$&next
    end
    let wrong = (wrong + (good_low lt half) + (bad_high gt half)) gt 0
  end

  let t_cycle_ns = t_cycle * 1e9
  echo "cycle $&k: $&t_cycle_ns ns, wrong $&wrong"
  if t_cycle gt worst
    let worst = t_cycle
  end
  let errors = errors + wrong
  let k = k + 1
end
let t_decide_ns = worst * 1e9
echo "t_decide_ns = $&t_decide_ns"
echo "errors = $&errors"
.endc

.end
