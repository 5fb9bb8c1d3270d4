* offset: trip points of a differential ramp, upward and downward, coarse then fine
* ------------------------------------------------------------------
* offset.sp   input-referred offset and hysteresis
* ------------------------------------------------------------------

.param vcm   = {vcm_frac * vdd}
.param tclk  = {tclk_ns * 1e-9}
.param dv    = 0
.param up    = 1

* the first evaluation presets the opposite decision rail to rail, and the
* inputs move to vcm +- dv/2 a quarter period before the second rising edge
.param pre_p = {(1 - up) * vdd}
.param pre_n = {up * vdd}
.param swap  = {tclk + tclk / 4}

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} {tclk / 2 - 1n} 2n 2n {tclk / 2 - 2n} {tclk})
vinp inp 0 pwl(0 {pre_p} {swap} {pre_p} {swap + 1n} {vcm + dv / 2})
vinn inn 0 pwl(0 {pre_n} {swap} {pre_n} {swap + 1n} {vcm - dv / 2})
vrange range 0 {2 * min(vcm, vdd - vcm)}
vperiod period 0 {tclk}

xdut clk inp inn q qb vdd vss phase_sampler
cq  q  0 5f
cqb qb 0 5f

.tran 0.2n {2 * tclk}

.control
* Each run starts a new plot, where the vectors of the last one are not seen, so the
* search keeps its state in control variables.
set coarse = 6
set fine = 0.25e-3
set unresolved = 0
set transitions = 0
set trips = 0
run
let value = v(vdd)[0] / 2
set half = "$&value"
let value = v(range)[0]
set span = "$&value"
let value = 2 * v(period)[0]
set stop = "$&value"

* Direction 1 ramps upward from the negative end and looks for the decision turning
* positive, and -1 ramps downward looking for it turning negative. The whole range is
* stepped, because a large input can invert the decision, and the turn nearest zero
* is taken as the trip.
foreach direction 1 -1
  let value = ($direction + 1) / 2
  alterparam up = $&value
  let value = -$direction * $span
  set level = "$&value"
  let value = $direction * $span / $coarse
  set step = "$&value"
  set reached = 1
  set hit = 0
  set near = 1e3
  set far = 1e3
  set count = 0
  while $count le 2 * $coarse
    alterparam dv = $level
    reset
    run
    meas tran q_end find v(q) at=$stop
    meas tran qb_end find v(qb) at=$stop
    let sign = (q_end gt $half) * (qb_end lt $half) - (qb_end gt $half) * (q_end lt $half)
    let now = sign * $direction gt 0.5
    if now gt 0
      if $reached lt 1
        * a turn from short of the trip to past it, kept when nearest zero so far
        let value = $transitions + 1
        set transitions = "$&value"
        let middle = ($level + $previous) / 2
        if abs(middle) lt abs(($near + $far) / 2)
          set near = "$previous"
          set far = "$level"
        end
        set hit = 1
      end
    end
    let value = now
    set reached = "$&value"
    set previous = "$level"
    let value = $level + $step
    set level = "$&value"
    let value = $count + 1
    set count = "$&value"
  end

  if $hit gt 0
    let value = $trips + 1
    set trips = "$&value"
    let gap = abs($far - $near)
    while gap gt $fine
      let value = ($near + $far) / 2
      set middle = "$&value"
      alterparam dv = $middle
      reset
      run
      meas tran q_end find v(q) at=$stop
      meas tran qb_end find v(qb) at=$stop
      let sign = (q_end gt $half) * (qb_end lt $half) - (qb_end gt $half) * (q_end lt $half)
      if sign * $direction gt 0.5
        set far = "$middle"
      else
        set near = "$middle"
      end
      let gap = abs($far - $near)
    end
    let value = ($near + $far) / 2
    if $direction gt 0
      set trip_up = "$&value"
    else
      set trip_down = "$&value"
    end
  else
    let value = $unresolved + 1
    set unresolved = "$&value"
  end
end

* Two trips further apart than a coarse step are turns of different regions, such as
* an inverted band at large inputs, so the sample counts as unresolved too. A sample
* without a trip on either ramp reports the positive range end, never a mean of the
* two ends.
if $unresolved lt 1
  let value = abs($trip_up - $trip_down) gt abs($step)
  if value gt 0
    set unresolved = 1
  end
end
if $unresolved gt 0
  let vos_mv = $span * 1e3
  let hysteresis_mv = 0
else
  let vos_mv = ($trip_up + $trip_down) / 2 * 1e3
  let hysteresis_mv = ($trip_up - $trip_down) * 1e3
end
* every turn beyond the trip of each ramp is a band of inverted decisions
let unresolved = $unresolved
let transitions = $transitions
let extra_turns = $transitions - $trips
echo "vos_mv = $&vos_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "unresolved = $&unresolved"
echo "transitions = $&transitions"
echo "extra_turns = $&extra_turns"
.endc

.end
