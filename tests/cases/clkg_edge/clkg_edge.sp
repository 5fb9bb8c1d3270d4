* clkg_edge: fall of the internal clock clkg after a rising CLK edge
* ------------------------------------------------------------------
* clkg_edge.sp   clkg fall time and level after the rising CLK edge
* ------------------------------------------------------------------

.param vcm    = {vcm_frac * vdd}
.param tclk   = {tclk_ns * 1e-9}
.param band   = 60m
.param window = 3n

* supplies, the clock of decide.sp and a 10 mV input
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} {tclk / 2 - 1n} 2n 2n {tclk / 2 - 2n} {tclk})
vinp inp 0 {vcm + 5m}
vinn inn 0 {vcm - 5m}
vperiod period 0 {tclk}
vband   band   0 {band}
vwindow window 0 {window}

xdut clk inp inn q qb vdd vss phase_sampler
cq  q  0 5f
cqb qb 0 5f

* clkg is forced low from the start of the falling CLK edge, so that a clkg which
* never falls reads as the length of the CLK high phase instead of failing the run
vhold hold 0 pulse(1 0 {2 * tclk - 1n} 0.05n 0.05n {tclk} {2 * tclk})
bclkg fclkg 0 v = v(xdut.clkg) * v(hold)

.tran 0.01n {2 * tclk}

.control
run
let half = v(vdd)[0] / 2
let low = v(vss)[0]
let level = low + v(band)[0]
let window = v(window)[0]

* the second rising edge, after the latch has been through one whole cycle
let start = v(period)[0]
meas tran edge when v(clk)=$&half rise=1 td=$&start
meas tran fall when v(fclkg)=$&level fall=1 td=$&edge
let late = edge + window
meas tran settled find v(xdut.clkg) at=$&late

let t_clkg_ns = (fall - edge) * 1e9
let v_clkg_mv = (settled - low) * 1e3
echo "t_clkg_ns = $&t_clkg_ns"
echo "v_clkg_mv = $&v_clkg_mv"
.endc

.end
