* decide: decision time and errors over 10 mV, 200 mV, rail-to-rail and reversed inputs

.param vcm  = {vcm_frac * vdd}
.param tclk = {tclk_ns * 1e-9}
.param e    = 1n

* input levels: 10 mV, 200 mV and the rails
.param p1 = {vcm + 5m}
.param n1 = {vcm - 5m}
.param p2 = {vcm + 100m}
.param n2 = {vcm - 100m}
.param hi = {vdd}
.param lo = 0

* inputs change a quarter period before each rising CLK edge, and the reversals
* come a quarter period after it, while CLK is high
.func sw(k) {k * tclk + tclk / 4}
.func rv(k) {k * tclk + 3 * tclk / 4}

* supplies and clock; cycle k rises at (k + 1/2) tclk and falls at (k + 1) tclk
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} {tclk / 2 - 1n} 2n 2n {tclk / 2 - 2n} {tclk})
vperiod period 0 {tclk}

* cycle 0 presets a negative decision; 1 to 6 alternate 10 mV; 7 to 24 hold each
* sign for three cycles at 10 mV, 200 mV and rail to rail; 25 to 28 reverse rail to rail
vinp inp 0 pwl(0 {lo}
+ {sw(1)} {lo} {sw(1)+e} {p1}   {sw(2)} {p1} {sw(2)+e} {n1}   {sw(3)} {n1} {sw(3)+e} {p1}
+ {sw(4)} {p1} {sw(4)+e} {n1}   {sw(5)} {n1} {sw(5)+e} {p1}   {sw(6)} {p1} {sw(6)+e} {n1}
+ {sw(7)} {n1} {sw(7)+e} {p1}   {sw(10)} {p1} {sw(10)+e} {n1} {sw(13)} {n1} {sw(13)+e} {p2}
+ {sw(16)} {p2} {sw(16)+e} {n2} {sw(19)} {n2} {sw(19)+e} {hi} {sw(22)} {hi} {sw(22)+e} {lo}
+ {sw(25)} {lo} {sw(25)+e} {hi} {rv(25)} {hi} {rv(25)+e} {lo} {rv(26)} {lo} {rv(26)+e} {hi}
+ {rv(27)} {hi} {rv(27)+e} {lo} {rv(28)} {lo} {rv(28)+e} {hi})
vinn inn 0 pwl(0 {hi}
+ {sw(1)} {hi} {sw(1)+e} {n1}   {sw(2)} {n1} {sw(2)+e} {p1}   {sw(3)} {p1} {sw(3)+e} {n1}
+ {sw(4)} {n1} {sw(4)+e} {p1}   {sw(5)} {p1} {sw(5)+e} {n1}   {sw(6)} {n1} {sw(6)+e} {p1}
+ {sw(7)} {p1} {sw(7)+e} {n1}   {sw(10)} {n1} {sw(10)+e} {p1} {sw(13)} {p1} {sw(13)+e} {n2}
+ {sw(16)} {n2} {sw(16)+e} {p2} {sw(19)} {p2} {sw(19)+e} {lo} {sw(22)} {lo} {sw(22)+e} {hi}
+ {sw(25)} {hi} {sw(25)+e} {lo} {rv(25)} {lo} {rv(25)+e} {hi} {rv(26)} {hi} {rv(26)+e} {lo}
+ {rv(27)} {lo} {rv(27)+e} {hi} {rv(28)} {hi} {rv(28)+e} {lo})

xdut clk inp inn q qb vdd vss phase_sampler
cq  q  0 5f
cqb qb 0 5f

* Each measured signal is held low until 0.2 ns after the rising CLK edge and forced
* up 3 ns before the falling edge, so that every crossing measured below exists and a
* missed decision reads as late instead of failing the run. An output that is already
* correct at the edge crosses at once.
vopen  open  0 pulse(0 1 {tclk / 2 + 0.2n} 0.05n 0.05n {tclk / 2 - 0.3n} {tclk})
vforce force 0 pulse(0 {vdd} {tclk - 3n} 0.1n 0.1n 1.3n {tclk})
bsp fsp 0 v = v(xdut.sap_buf) * v(open) + v(force)
bsn fsn 0 v = v(xdut.san_buf) * v(open) + v(force)
bq  fq  0 v = v(q) * v(open) + v(force)
bqb fqb 0 v = v(qb) * v(open) + v(force)

.tran 0.05n {30 * tclk}

.control
run
let half = v(vdd)[0] / 2
let tclk = v(period)[0]
* 1 where INP starts above INN, and 1 where the inputs reverse while CLK is high
compose upward values 0 1 0 1 0 1 0 1 1 1 0 0 0 1 1 1 0 0 0 1 1 1 0 0 0 1 0 1 0
compose flips  values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1
let worst = 0
let errors = 0
let k = 1
while k lt 29
  let rise = (k + 0.5) * tclk
  let fall = (k + 1) * tclk
  let late = fall - 3.1e-9
  let next = (k + 1.5) * tclk
  let flip = k * tclk + 0.75 * tclk + 2e-9
  if upward[k] gt 0
    meas tran buffer when v(fsp)=$&half rise=1 td=$&rise
    meas tran cleared find v(xdut.sap_buf) at=$&rise
    meas tran before find v(q) at=$&rise
    meas tran output when v(fq)=$&half rise=1 td=$&rise
    meas tran good find v(q) at=$&fall
    meas tran bad find v(qb) at=$&fall
    meas tran good_low min v(q) from=$&flip to=$&next
    meas tran bad_high max v(qb) from=$&flip to=$&next
  else
    meas tran buffer when v(fsn)=$&half rise=1 td=$&rise
    meas tran cleared find v(xdut.san_buf) at=$&rise
    meas tran before find v(qb) at=$&rise
    meas tran output when v(fqb)=$&half rise=1 td=$&rise
    meas tran good find v(qb) at=$&fall
    meas tran bad find v(q) at=$&fall
    meas tran good_low min v(qb) from=$&flip to=$&next
    meas tran bad_high max v(q) from=$&flip to=$&next
  end

  * a decision needs the buffer, low at the edge, and, when it must change, the output
  * before the forced step
  let decided = (cleared lt half) * (buffer lt late) * ((before gt half) + (output lt late) gt 0)
  let taken = buffer
  if before lt half
    let taken = output
  end
  let t_cycle = decided * (taken - rise) + (1 - decided) * tclk
  let wrong = (1 - decided) + (decided * ((good lt half) + (bad gt half) gt 0))
  if flips[k] gt 0
    let wrong = (wrong + (good_low lt half) + (bad_high gt half)) gt 0
  end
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
