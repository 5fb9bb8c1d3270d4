=======
Results
=======

------------------------------------------------------------------
1. Benches
------------------------------------------------------------------

signoff runs four benches of benches/ on the extracted netlist of phase_sampler at the 11
corners of the specification, and on 40 mismatch samples at tt for the offset rows and at ff_hot
and fs_hot for the project rows offset_sigma_corners and offset_spread_corners. Each bench
is a plain ngspice deck that takes vdd, tclk_ns and vcm_frac from signoff, drives CLK with 2 ns
edges and loads Q and QB with 5 fF each. A wrong or late decision is a failing figure and never
voids the run. The benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 54 34

   * - Bench
     - Stimulus
     - Figures
   * - decide
     - one preset cycle, six cycles alternating 10 mV, three cycles of each sign at 10 mV,
       200 mV and rail to rail, four rail-to-rail cycles whose inputs reverse a quarter
       period after the rising CLK edge, and 22 cycles stepping 10, 20, 50, 100, 150, 200,
       250, 300, 400 and 500 mV and rail to rail, each sign after a decision of the other
     - t_decide_ns, the worst time from CLK at VDD/2 to the correct buffer output and, where
       it must change, the correct output at VDD/2, or tclk_ns when missed; errors, counting
       missed cycles, wrong or non-complementary outputs at the falling edge, and any change
       of Q or QB after a reversal, from the later of the reversal and the cycle's own
       decision to the next rising edge
   * - offset
     - each ramp steps the whole differential range in sixths after a rail-to-rail preset of
       the opposite sign, then halves the bracket of the turn nearest zero down to 0.25 mV,
       upward and then downward, with alterparam and reset between runs
     - vos_mv, the mean of the two trip points, or the positive range end when a ramp has no
       trip or the two trips lie more than a coarse step apart; hysteresis_mv; unresolved,
       the ramps without a consistent trip; transitions, the turns seen in the coarse steps;
       extra_turns, the turns beyond the trip of each ramp
   * - kickback
     - INP and INN each through 10 kOhm, six cycles alternating 10 mV, then six alternating
       rail to rail, each input step masked for 10 ns
     - v_peak_mv, the largest departure of either input from its source
   * - power
     - 20 cycles of alternating 10 mV after 2 settling cycles
     - missing_toggles, the cycles whose Q and QB at the falling edge are not complementary
       or did not both change; i_supply_ua, the mean current from VDD, printed only when no
       toggle is missing, and otherwise printed as i_untoggled_ua

A decision counts until CLK falls through VDD/2. Each measured signal is forced up 0.2 ns after
that edge, so its crossing always exists and a crossing after the edge counts as missed. A
buffer output that is still high at the rising edge, because the core did not reset, also
counts as missed. A stuck output draws about half the current of a toggling one, so the power
bench gives no supply figure for it, and the supply row fails at that corner. The project row
offset_extra_turns holds extra_turns at zero on every mismatch sample, because the trip nearest
zero hides a band of inverted decisions at large inputs.

The corners set vcm_frac to 0.5, and the met rows hold at 0.6 V only, with the inputs at VDD/2,
where they must sit. With 5 % less supply (0.57 V) the 10 mV decision fails at tt (10 errors in
50 cycles) and sf_hot (20), and with 5 % more (0.63 V) the kickback at fs_hot is 24.97 mV, over
its 20 mV limit. A higher common mode slows the decision, which takes 45.04 ns at tt with the
inputs at 0.33 V against 40.57 ns at 0.3 V, and with the inputs at 0.4 V the decision fails at
tt (18 errors) and sf_hot (20). These figures come from ``signoff sim signoff/phase_sampler.toml``
on the extracted compact layout, decide with ``--at vdd=0.57``, ``--at vcm_frac=0.55`` and
``--at vcm_frac=0.6667`` and kickback with ``--at vdd=0.63``.

------------------------------------------------------------------
2. Figures of the compact layout
------------------------------------------------------------------

The tables below come from ``signoff run signoff/phase_sampler.toml --only lock,spec -j 7
--out build/so-full3`` on the tree of the commit that brought in the compact layout, taken from
its values file by python -m kauprim.results. The whole run, with drc, lvs, pex and faults, was
made on the same layout with the same sizes just before supply_current_met took in sf_hot
(--out build/so-full2, SIGNOFF OPEN in 24 min on 7 cores), and its values file differs only by
that one figure. The block is the window core of the sizing study, Section 6, with the
sizes of its Section 6.1 and the equaliser MEQS of its Section 5.6. The layout keeps the four
mirrored rows of the window layout, each in its own guard ring, and draws every core device as a
finger row of the primitives with one contact at the foot of each column. Devices that share a
net share their diffusion: the latch nMOS with the resets and the buffers' nMOS, the input
devices with the window switches, and the SR latch's devices with each other. The
core pMOS ring is the tie of their n-well and is joined to VDD only through the two VDD trunks,
so that a later well bias can take it over. Places beside the logic rows are kept free of
devices and met1 for the standby cells (record key reserved, tests/test_layout.py).

The latch devices and the input pair are mirrored finger rows, one half on each side of the
axis, and not the cross-coupled quad or the common-centroid and interdigitated pairs of the
primitives, and the rows carry no dummy fingers. The mirrored rows keep the extracted balance of
san and sap within kauprim.checks.symmetry's tolerances (76.7 aF to VDD against 119.0 aF at the
closest). A quad or an interdigitated pair was not drawn or extracted for the block, and the
offset rows' Monte Carlo draws device mismatch only, with no gradient across the die.

The 10 mV decision passes at tt, tt_hot, ss_hot, ff_cold, ff_hot, sf_hot and fs_hot, where the
project rows decision_time_met and decision_errors_met hold it. The margin on the 50 ns limit is
9.43 ns at tt, 6.54 ns at ss_hot and 0.37 ns at sf_hot. The kickback row passes at all 11
corners with 19.48 mV at fs_hot. The offset rows pass at tt and fail at ff_hot and fs_hot.

.. include:: results_tables.rst

The supply row has no column, because signoff writes no value for a row that has none at some
corner. The power bench gives 1.150 uA at tt, 1.464 uA at tt_hot, 1.194 uA at ss_hot,
1.067 uA at ff_cold, 1.960 uA at ff_hot, 1.079 uA at sf_hot and 1.322 uA at fs_cold, which
supply_current_met holds, and 2.409 uA at fs_hot, over the 2 uA limit
(build/so-full3/spec/power/CORNER/run.log of the same run). At tt_cold, ss_cold and sf_cold, Q
and QB miss all 20 toggles while 0.030 uA (sf_cold) to 0.358 uA (tt_cold) is drawn. Every one
of the 40 offset samples trips (unresolved = 0).

At tt the offset is smaller than on the window layout, which gave 11.43 mV sigma and a spread
of -34.61 to +33.95 mV. MEQS is still drawn as two mirrored 0.5/0.5 um halves.

The offset rows hold wherever the block decides, so the same 40 seeds were run at the seven
corners where it decides. The table below gives the sigma and the spread (mean minus and plus
three sigma) in mV. The tt, ff_hot and fs_hot figures come from the whole run ``signoff run
signoff/phase_sampler.toml -j 4 --out build/so-37``, and the others from ``signoff sim
signoff/phase_sampler.toml offset --corner tt_hot,ss_hot,ff_cold,sf_hot --samples 40 -j 4 --out
build/before-37-off``, both on the layout of this section.

=======  =====  ===============
Corner   Sigma  Spread
=======  =====  ===============
tt       10.39  -31.72 to 30.63
tt_hot   10.60  -32.36 to 31.25
ss_hot   10.32  -31.63 to 30.32
ff_cold  10.67  -32.53 to 31.52
sf_hot   10.83  -33.02 to 31.96
ff_hot   13.76  -41.60 to 40.98
fs_hot   49.67  -148.2 to 149.8
=======  =====  ===============

The offset fails at ff_hot and fs_hot, where the fast pMOS raise both latch nodes to about
0.45 V within 8 ns of the rising CLK edge, before the latch nMOS has split them. Both tap
buffers then fire on the common-mode rise, each opens the other side's window switch, and the
input pair is cut off with the nodes 16 mV (ff_hot) or 2 mV (fs_hot) apart for a 10 mV input,
so the mismatch of the latch and the buffers decides. At tt the nodes have split by about 70 mV
before either buffer fires. These waveforms come from the 10 mV cycles of the decide runs of
build/so-37 at tt, ff_hot and fs_hot, rerun with the inner nodes written out.

The missed corners fail for two reasons. At tt_cold, ss_cold and sf_cold the latch regenerates
too slowly at 0.6 V (sizing study, Section 5.4). At fs_cold the junction schematic decides, but
clkg is still 502 mV above VSS 3 ns after CLK, because MCKN is held at 4/0.5 um by the kickback
at fs_hot, and the extracted block makes 46 errors (sizing study, Section 6.2). The clkg edge
misses the 3 ns of the plan at fs_hot as well (3.42 ns), where the block still decides in
42.9 ns. The area is 897.6 um2 against the stretch row's 400 um2: each row keeps its own guard
ring and its channels, and the core rows stay 27.4 um wide.

The project rows decision_time_between and decision_errors_between judge the 10 mV decision at 0
and 27 C on every process, with each corner's resistance and capacitance, and are pending, while
decision_time_between_met and decision_errors_between_met hold ff at both. The table below gives
the decide bench's worst time in ns, or the errors in 50 cycles where any is made, from
``signoff sim signoff/phase_sampler.toml decide --corner tt,ss_hot,ff_hot,sf_hot,fs_hot --at
temp=0,27,50,70 -j 8`` on the layout of this section, with the 85 C column from build/so-full3.

=======  ======  ======  ======  ======  ======
Process  0 C     27 C    50 C    70 C    85 C
=======  ======  ======  ======  ======  ======
tt       18 err  40.6    31.8    27.4    26.9
ss       50 err  50 err  26 err  1 err   43.5
sf       50 err  45 err  34 err  18 err  49.6
fs       18 err  16 err  14 err  46.4    42.9
ff       27.5    22.9    24.7    23.8    22.8
=======  ======  ======  ======  ======  ======

tt fails to decide at 0 C, fs from 0 to 50 C, and ss and sf at every temperature below 85 C. On
ss and sf the evaluation current of the pMOS pair and switches falls steeply as the die cools,
so the latch nodes reach only about 0.4 V and split by tens of mV when CLK falls. At 50 C a
buffer that fired is also still above VDD/2 at the next rising edge, so a repeated sign fails as
well. On fs the latch nodes rise together to about 0.55 V before the slow latch nMOS splits
them, both buffers fire and Q and QB are both low when CLK falls.

Forward bias of every n-well and p-well from ideal sources, on copies of the extracted netlist
(signoff sim --schematic, copies not kept), decides all 25 points of the table at 0.6 V and all
but ss and sf at 0 C at 0.45 V, but at 85 C the same bias kicks back 28 to 34 mV and draws 3.6
to 8.9 uA at ff_hot and fs_hot. The decision between the corners therefore needs a well bias
that is strong when cold and falls away when hot, which the block does not have.

The table below compares the compact layout with the window layout with and without MEQS and
with the first layout. The first layout's figures came from a run of .ci/run on a fresh clone of
commit 8eb75ae, the window layout's without MEQS from make signoff on commit e5adaaf, and with
MEQS from .ci/run on a fresh clone of commit 7e41392.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Figure
     - First layout
     - Window layout
     - With MEQS
     - Compact layout
     - Limit
   * - decision_time, corners met
     - none (100 ns at all 11)
     - 5, from 20.3 ns (ff_hot) to 45.5 ns (ss_hot)
     - 5, from 21.2 ns (ff_hot) to 48.2 ns (ss_hot)
     - 7, from 22.8 ns (ff_hot) to 49.6 ns (sf_hot)
     - 50 ns
   * - decision_errors
     - 12 (ff_hot) to 50
     - 0 at 5 corners, 10 to 50 at 6
     - 0 at 5 corners, 12 to 50 at 6
     - 0 at 7 corners, 46 to 50 at 4
     - 0
   * - offset_sigma at tt
     - 435.5 mV
     - 8.063 mV
     - 11.43 mV
     - 10.39 mV
     - 12 mV
   * - offset_spread at tt
     - -908.2 to +1705 mV
     - -22.58 to +25.80 mV
     - -34.61 to +33.95 mV
     - -31.72 to +30.63 mV
     - -36 to +36 mV
   * - offset_extra_turns at tt
     - 0 to 2
     - 0
     - 0
     - 0
     - 0
   * - supply_current, corners met
     - none
     - 4, from 1.118 to 1.852 uA
     - 6, from 1.083 to 1.944 uA
     - 7, from 1.067 to 1.960 uA
     - 2 uA
   * - kickback, worst corner
     - 1.186 mV (ff_hot)
     - 17.09 mV (fs_hot)
     - 17.10 mV (fs_hot)
     - 19.48 mV (fs_hot)
     - 20 mV
   * - area
     - 707.2 um2
     - 1157 um2
     - 1171 um2
     - 897.6 um2
     - 400 um2 (stretch)
   * - wiring on san and sap
     - 13.79 and 13.80 fF
     - 6.889 and 6.857 fF
     - 8.260 and 8.223 fF
     - 7.213 and 7.203 fF
     - 3 fF

------------------------------------------------------------------
3. Wiring of each net
------------------------------------------------------------------

The plan gives each net of the decision path a budget of extracted wiring, every capacitance
of the net in the netlist of signoff extract beyond the device models. make wiring writes the
table below with python -m kauprim.checks.wiring, from the netlist of the layout of Section 2.
Every net is over its budget.

.. include:: wiring_table.rst

The window layout carried 6.9 fF on san, 6.3 fF on san_mid, 8.0 fF on dl, 4.2 fF on wl,
8.9 fF on vlat, 7.2 fF on san_buf, 8.5 fF on Q and 18.3 fF on clkg (plan, Section 8), and with
MEQS, whose halves put their terminals on both latch nodes, 8.26 fF on san. The compact layout
takes san to 7.21 fF, dl to 6.60 fF, vlat to 6.89 fF, san_buf to 6.20 fF, Q to 6.22 fF and
clkg to 15.4 fF, and leaves san_mid at 6.97 fF and wl at 6.36 fF. wl couples 1.21 fF to wr, its
partner on the twisted pair that takes each switch-gate inverter's output across the axis.

The budget is not reached for three reasons. Each latch node runs on a twisted met2 pair over
both core rows, about 18 um in all, and on an 8.7 um met3 link between them, because the core
pMOS and nMOS each keep their own guard ring with a channel on each side. Every gate on san sits
60 nm from the li of a contact column of another net, and san couples 1.72 fF to sap, 1.09 fF to
clkg and 1.00 fF to san_mid. Drawing one contact at the foot of each column, in place of a
column of contacts along the whole width, took 0.9 fF off each latch node. And san_mid, san_buf
and clkg each reach both core rows and, for san_buf and clkg, the logic rows below them, on met3
trunks about 13 to 26 um long.

Decide runs at sf_hot, the corner with the least margin, put a value on this wiring. Each run
halved every capacitance of one group of nets in the extracted netlist of an intermediate
compact layout, in which MPL, MEQS, MEQ, MWRN and MCLK were still device cells of Magic's
generators and which decided sf_hot in 49.8 ns unchanged (signoff sim
signoff/attempts/attempt.toml --schematic decide --corner sf_hot, netlists not kept). Halving
saved 4.5 ns for san and sap, 4.0 ns for san_mid and san_buf, 2.3 ns for vlat, dl and dr,
1.7 ns for clkg, 1.5 ns for Q and QB and 0.9 ns for wl and wr.

------------------------------------------------------------------
4. Second calculations
------------------------------------------------------------------

Each bench was compared once with a calculation of its own, in tests/test_benches.py, on the
schematic or on a stand-in with a known answer at tt 27 C. The results below were printed by
``pytest -s tests/test_benches.py`` on the junction netlists of the block with MEQS and the
clock sizes of the compact layout.

.. list-table::
   :header-rows: 1
   :widths: 14 50 18 18

   * - Bench
     - Second calculation
     - Expected
     - Bench
   * - offset
     - 10 mV in series with INP, then with INN, no mismatch, on the schematic
     - -10 and +10 mV
     - -9.961 and +9.961 mV
   * - decide
     - crossings of the buffer and output waveforms written by the same run, in numpy, cycle
       by cycle
     - the time and verdict of each of the 50 cycles
     - all 50 cycles decided, within 0.1 ns (31.950 ns worst), and no error
   * - decide
     - 9 fF more on Q and QB, first 28 cycles, on first_sampler, the first top level, whose
       junction netlist decides in 43.2 ns unloaded (22 fF put it at 47.6 ns without junction
       capacitance, review B1)
     - about 47.8 ns, 0 errors
     - 47.82 ns, 0 errors
   * - decide
     - 14 fF more on Q and QB, the slowest outputs about 0.4 ns past the falling edge
     - tclk_ns and errors
     - 100 ns, 8 errors
   * - decide
     - a stand-in whose outputs take the input's sign at the rising edge and switch 47.6,
       49.5 or 50.5 ns after it, or 30 ns after it with the inputs reversed at 25 ns
     - the set time, or tclk_ns and one error in every late cycle, and 0 errors after the
       reversal
     - the set time within 0.1 ns, 100 ns with 25 errors for each sign when late, 0 errors
   * - power
     - a stand-in charging 1 pF from VDD while CLK is high and emptying it while CLK is low,
       with outputs that follow the input's sign
     - C V f = 6.000 uA, 0 missing toggles
     - 6.000 uA, 0 missing toggles
   * - power
     - the same stand-in with its outputs stuck, and with the last cycle of the window held
     - no supply figure, 20 and 1 missing toggles
     - no supply figure, 20 and 1 missing toggles
   * - offset
     - a static stand-in with a 3 mV offset and no inverted band, or one at 250 to 350 mV,
       at -350 to -250 mV, or at both 250 to 400 mV and -400 to -250 mV
     - -3 mV, and 0, 2, 2 and 4 extra turns
     - -3.03 mV, and 0, 2, 2 and 4 extra turns
   * - kickback
     - a stand-in with 10 fF from CLK to INP and 10 fF to ground, R Cc dV/dt through the
       2 ns edge
     - 29.999 mV
     - 29.999 mV

------------------------------------------------------------------
5. Faults
------------------------------------------------------------------

The half_width_input patch draws and netlists MINP at half the width of MINN, and is entered
twice, against offset_spread and against decision_errors_met. In the layout the left input row
keeps two of its four MINP fingers. A half-width input device is a systematic offset, which the
mean in offset_spread sees and the sigma in offset_sigma does not, so the offset entry names
offset_spread, whose low end falls to -79.23 mV at tt. Against decision_errors_met it makes 8
or 9 errors at each of the seven corners that the row holds. The clock_device_shrunk patch
shrinks MCLK from 1.74/0.5 um to 0.84/0.75 um, which misses the decision at five of those seven
corners against decision_time_met. The figures are from signoff's faults check of the whole
run of Section 2 (build/so-full2), which catches all six faults, the three layout faults
included.
