* kickback: largest departure of INP or INN from its source through 10 kOhm
* ------------------------------------------------------------------
* kickback.sp   disturbance of the inputs through 10 kOhm
* ------------------------------------------------------------------

.param vcm   = {vcm_frac * vdd}
.param tclk  = {tclk_ns * 1e-9}
.param rin   = 10k
.param p1    = {vcm + 5m}
.param n1    = {vcm - 5m}
.param hi    = {vdd}
.param lo    = 0
.func sw(k) {k * tclk + tclk / 4}

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} {tclk / 2 - 1n} 2n 2n {tclk / 2 - 2n} {tclk})

* cycles 0 to 5 alternate 10 mV and cycles 6 to 11 alternate rail to rail
vinps inp_src 0 pwl(0 {p1}
+ {sw(1)} {p1} {sw(1)+1n} {n1}  {sw(2)} {n1} {sw(2)+1n} {p1}  {sw(3)} {p1} {sw(3)+1n} {n1}
+ {sw(4)} {n1} {sw(4)+1n} {p1}  {sw(5)} {p1} {sw(5)+1n} {n1}  {sw(6)} {n1} {sw(6)+1n} {hi}
+ {sw(7)} {hi} {sw(7)+1n} {lo}  {sw(8)} {lo} {sw(8)+1n} {hi}  {sw(9)} {hi} {sw(9)+1n} {lo}
+ {sw(10)} {lo} {sw(10)+1n} {hi} {sw(11)} {hi} {sw(11)+1n} {lo})
vinns inn_src 0 pwl(0 {n1}
+ {sw(1)} {n1} {sw(1)+1n} {p1}  {sw(2)} {p1} {sw(2)+1n} {n1}  {sw(3)} {n1} {sw(3)+1n} {p1}
+ {sw(4)} {p1} {sw(4)+1n} {n1}  {sw(5)} {n1} {sw(5)+1n} {p1}  {sw(6)} {p1} {sw(6)+1n} {lo}
+ {sw(7)} {lo} {sw(7)+1n} {hi}  {sw(8)} {hi} {sw(8)+1n} {lo}  {sw(9)} {lo} {sw(9)+1n} {hi}
+ {sw(10)} {hi} {sw(10)+1n} {lo} {sw(11)} {lo} {sw(11)+1n} {hi})
rinp inp_src inp {rin}
rinn inn_src inn {rin}

xdut clk inp inn q qb vdd vss phase_sampler
cq  q  0 5f
cqb qb 0 5f

* The departure is masked for 10 ns after each input step, because the source's own
* edge through 10 kOhm into the input capacitance is not kickback.
vmask mask 0 pulse(0 1 {tclk / 4 + 10n} 0.1n 0.1n {tclk - 10.2n} {tclk})
bkick kick 0 v = v(mask) * max(abs(v(inp) - v(inp_src)), abs(v(inn) - v(inn_src)))

.tran 0.05n {12 * tclk}
.measure tran kick_peak max v(kick) from={tclk} to={12 * tclk}
.measure tran v_peak_mv param='kick_peak * 1e3'
.end
