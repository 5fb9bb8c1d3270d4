* power: mean supply current with the decision alternating every cycle

.param vcm    = {vcm_frac * vdd}
.param tclk   = {tclk_ns * 1e-9}
.param dv     = 10m
.param settle = 2
.param count  = 20

* supplies and clock, rising at the middle of each period
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} {tclk / 2 - 1n} 2n 2n {tclk / 2 - 2n} {tclk})

* inputs swap a quarter period before each rising edge
vinp inp 0 pulse({vcm + dv / 2} {vcm - dv / 2} {tclk / 4} 1n 1n {tclk - 1n} {2 * tclk})
vinn inn 0 pulse({vcm - dv / 2} {vcm + dv / 2} {tclk / 4} 1n 1n {tclk - 1n} {2 * tclk})

xdut clk inp inn q qb vdd vss phase_sampler
cq  q  0 5f
cqb qb 0 5f

.tran 0.1n {(settle + count) * tclk}
.measure tran i_vdd avg i(vvdd) from={settle * tclk} to={(settle + count) * tclk}
.measure tran i_supply_ua param='-i_vdd * 1e6'
.end
