============
Sizing study
============

------------------------------------------------------------------
1. Hand model
------------------------------------------------------------------

kauprim.sizing predicts the decision of the sampler core for a sizing and a corner before anything
is laid out. Each device is described by the EKV current of a fit to ngspice,
ID = W Ispec ln²(1 + exp((VGS - VT) / (2 n UT))) less the same term at the drain, times a
drain-induced factor exp(λ (VDS - VDD/2)) and a body factor exp(-β VSB), both read at half rail.
The EKV body term (n - 1) VS gave 23 % too little current in a pMOS input with its source on vlat
at fs 85 C, so β is measured instead. The evaluation is followed in four steps, with every
current and capacitance taken from the characterised devices.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - Model
   * - Reset feedthrough
     - clkg falls below the reset threshold and couples through the reset overlap, which drives
       both latch nodes below VSS before they start to rise.
   * - Common-mode rise
     - Both latch nodes charge from that dip to 90 % of the metastable level, at the net current
       of the latch pMOS, latch nMOS, input and reset devices. The rise time t_rise is the
       integral of C dV / I, plus half the clkg edge.
   * - Imbalance dV0
     - The difference of the two input devices' currents is integrated along the rise. The latch
       pMOS conduct strongly while the nodes are low, so the split is regenerated on the way up
       with the gate transconductance of the latch less the drain conductance at each level.
       The input keeps pushing during regeneration, which adds ΔI τ / C.
   * - Regeneration
     - τ = C_latch / Gm_latch at the metastable level, with Gm_latch the transconductance of the
       latch nMOS and pMOS less the drain conductance of every device on the node. In weak
       inversion the transconductance is ID / (n UT). t_latch = t_rise + τ ln(VDD / (2 dV0)),
       with the split levelling off where an input device holds the losing node up.

C_latch holds the gates of the opposite latch pair, the drains on the node, the buffer input and
any wiring. The gate-drain capacitors of the cross-coupled pair count twice for a differential
swing. A device in its linear region gives half of its channel capacitance to the drain. The
buffer's first inverter has its threshold near the metastable level, so its gate-drain
capacitance is raised by the inverter's gain, limited by how far the inverter's output can follow
within one τ.

The decision time adds the clock inverter before clkg and the two buffer inverters and the NOR SR
latch after the latch nodes, each as C (VDD/2) / I_on plus half the transition of its input. A
gate below threshold draws its full current only near the end of its input swing. The input
transition is the 2 ns CLK edge for the clock inverter, and twice the step delay of the driving
stage for the others. The input-referred offset combines the
kit's threshold mismatch of the input pair, the latch nMOS and the latch pMOS. A threshold shift
of a latch device pushes the split through that device's transconductance over the same rise and
regeneration as the input does, and it is referred to the input by the ratio of the two splits.
At the metastable level alone this is the ratio of the transconductances, which in weak inversion
is the ratio of latch current to input-pair current. The supply current counts the charge drawn
per cycle, the crossover current of the latch and of both buffers while the latch regenerates,
the current an input device carries into the low node for the rest of evaluation, MCLK's leakage
in precharge and the off current of the logic. The kickback is the charge that each edge of the
latch nodes, and for a pMOS pair the rise of vlat, couples into the input device's gate through
10 kOhm. The standby figure is the off current of the buffers, SR latch and clock inverter only,
because the enable logic is not designed yet.

------------------------------------------------------------------
2. Device characterisation
------------------------------------------------------------------

kauprim.characterise runs ngspice on single nfet_01v8_lvt devices at L = 0.15, 0.5 and 1 um and
pfet_01v8_lvt devices at L = 0.35, 0.5 and 1 um, each at W = 0.42, 1, 2, 4 and 8 um, at the 11
corners of the specification. For each it fits n, Ispec and VT to ID(VGS) at VDS = VDD/2, and
reads the drain-induced factor, the gate, gate-drain and junction capacitances per um, and the off,
half-rail and on currents. The kit's threshold mismatch coefficients (5.456 mV um for the nMOS and
10.89 mV um for the pMOS, per device) are read from its global model parameters. The model takes
a width between two characterised widths by interpolation in 1/W, because narrow devices carry
less current per um.

Two properties of the kit shape the study. nfet_01v8_lvt at L = 0.15 um fits to VT = 0.64 V at tt
27 C, above VDD, and carries less than at L = 0.5 um. The kit's fs section makes nfet_01v8_lvt the
slow device and pfet_01v8_lvt the fast one (its pMOS threshold is raised by 0.155 V toward zero),
so the fs corners are the hardest for a pMOS input pair that must be held by the latch nMOS.

------------------------------------------------------------------
3. Model against ngspice
------------------------------------------------------------------

kauprim.core_bench runs a transient of the schematic core with both buffers as its load, clkg
falling over 1 ns, and the inputs held at VDD/2 ± dv/2. Its latch time runs from clkg crossing
VDD/2 to the latch nodes splitting by VDD/2. The comparison table of Section 8 sets it against
the model at tt 27 C for both input pairs (nMOS at L = 0.15 um, pMOS at L = 0.35 um) over input
differences of 1, 10 and 100 mV and input-pair widths of 0.5 to 8 um.

Every point that resolves in both agrees within the factor of 2 of kauprim architecture,
Section 5. The comparison runs on the model's own core, which has no window switches, equaliser,
switch-gate inverters or the block's clock path, so it does not show the factor of 2 for the
block as built. The nMOS pair is predicted 1.06 to 1.49 times too slow, because the transient
builds a larger early imbalance while the nodes recover from the reset feedthrough than the
model's integral of the input current does. The pMOS pair is predicted 0.65 to 0.77 times too
fast. The pMOS pair at 8 um never splits by VDD/2 at 1 and 10 mV in either, because the input
device holds the losing node up against the 1 um latch nMOS. One point is a listed miss. At 4 um
and 1 mV the model's settled split lies 1 mV under VDD/2, so it counts no decision, while the
transient settles just above VDD/2 after 26.4 ns. The comparison is run by
test_latch_time_within_factor_of_two in tests/test_sizing.py.

test_latch_time_against_hand_calculation compares one point with a hand calculation written out
in the test. At tt 27 C the first schematic balances near 0.444 V, where 40.3 nA in each half
gives a net Gm_latch of 1.76 uS. Against 5.67 fF of gates, buffer input and overlaps this gives
τ = 3.23 ns, and a 10 mV input gives t_latch = 26.1 ns. The model gives 4.18 ns and 32.8 ns, because it adds the buffer's
gate-drain gain and the channel share of the linear-region gate-drain capacitance. The test
accepts a ratio of 0.75 to 1.5.

The model's other figures are each compared once with the core bench (the second-source table
of Section 8). The offset is checked as the input that cancels a gate shift of one latch device,
found by bisection of the transient's decision. Supply currents agree within 0.87 to 1.31 times.
The offset of the recommended sizing agrees within 0.72 to 1.33 times. Three cases are listed
misses, each a test marked as expected to fail in tests/test_sizing.py.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Case
     - Model / bench
     - Cause
   * - offset_base_mnr
     - 4.2
     - The transient builds about three times the model's early imbalance from a 1 um nMOS
       input, so the model refers a latch nMOS shift four times too large.
   * - kick_rec_rail
     - 3.5
     - vlat rises more slowly than the model's MCLK edge while the input at 0 V draws from it.
   * - kick_rec_fs_hot
     - 2.3
     - The same vlat edge at fs 85 C.

The model is therefore pessimistic on the kickback of a pMOS pair with a rail-to-rail input, and
pessimistic on the offset of the nMOS pair. Neither changes a verdict below, because the nMOS
pair's offset stays out of reach by a factor of more than 100 in the bench itself (a 2 mV shift
of one latch pMOS is not overcome by any input within ±300 mV).

------------------------------------------------------------------
4. Feasibility
------------------------------------------------------------------

The feasibility table of Section 8 gives the model's prediction for the recommended sizing
(pmos_matched, Section 5.1) at every row and corner of the specification, with its margin. The
transient table gives the latch time of the same sizing from the core transient at every corner,
and it overrides the model where the two disagree. The limits file holds the offset rows at every
corner, while kauprim architecture, Section 3, names tt only, so both are shown. The wake rows and
the area are outside the model.

The model and the core transient find the rows below met at tt 27 C. The block's own benches,
run later on the schematic with the block's clock inverter, buffers and SR latch (make
attempt-benches ATTEMPT=pmos_matched, Section 5.2), find the decision 1.57 times slower than the
model, so the margin of the decision row at tt is 4.3 ns rather than 20.9 ns.

.. list-table::
   :header-rows: 1
   :widths: 18 14 28 22 18

   * - Row
     - Model
     - Core transient
     - Block benches
     - Limit
   * - decision_time
     - 29.1 ns
     - 33.4 ns latch time, plus 5.55 ns of logic from the model
     - 45.7 ns
     - at most 50 ns
   * - decision_errors
     - 0
     - sign correct at 10 mV
     - 0
     - 0
   * - offset_sigma
     - 10.3 mV
     - gate shifts referred within 1.33 times of the model
     - 11.1 mV over 40 samples
     - at most 12 mV
   * - offset_spread
     - ±30.8 mV
     - not run
     - -33.3 to +33.4 mV
     - -36 to +36 mV
   * - supply_current
     - 0.288 uA
     - 0.168 uA without the clock inverter and SR latch
     - 0.272 uA
     - at most 2 uA
   * - kickback
     - 19.8 mV
     - 5.63 mV rail to rail, 1.16 mV at 10 mV
     - 5.38 mV
     - at most 20 mV

The core transient drives clkg directly, while the decide bench adds the clock inverter's edge and
reads Q and QB through the L = 0.15 um logic, which is where most of the 12 ns between the two
goes. At the other corners the benches correct the feasibility claims of this section as follows.
pmos_matched decides within 50 ns without error at tt, tt_hot, ss_hot and sf_hot only. The model
also gives ff_hot, where the bench makes 4 errors, because the rail-to-rail reversals while CLK
is high flip Q (the model has no reversal). At fs_hot Q stays stuck, so the power bench prints no
supply figure and reads 2.23 uA drawn without toggles, against the model's 2.22 uA. The kickback
is 30.7 mV at ff_hot, against 34.6 mV from the model and 35.1 mV from the core transient, and
15.7 mV at fs_hot, where the model gives 40.6 mV. The review's runs of the same sizing gave an
offset spread of -36.89 mV (sigma 11.46 mV) and 31.6 mV of kickback at ff_hot. The runs here
give the figures above on the benches as committed, and the cause of the difference was not
traced.

The offset is set by the input pair's own mismatch (8.9 mV of the 10.3 mV), because the pMOS pair
carries all but 0.2 % of the current at the metastable level. The rows that the model finds out of
reach are listed below with the reason.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Row and corner
     - Reason
   * - decision_time and decision_errors at tt_cold, ss_cold and sf_cold
     - At -40 C the latch regenerates from a metastable level that sinks toward VSS (0.37 V at
       tt, 0.21 V at sf), with τ = 77 ns at tt_cold, 1.3 us at ss_cold and 5.5 us at sf_cold.
       The EKV thresholds of the nMOS and pMOS sum to about 1 V at tt_cold, so no attempt comes
       within a factor of 9 of 50 ns at ss_cold and sf_cold (review R1). The core transient
       does not decide within 200 ns at any of the three.
   * - decision_time at ff_cold
     - The model gives 51.4 ns, and the core transient's latch time alone is 70.4 ns, so the
       row fails in both.
   * - decision_time at fs_cold
     - The latch decides in 35.8 ns in the transient, but the model adds 116 ns of logic delay,
       because the buffers' and SR latch's L = 0.15 um nMOS are the slow device at fs -40 C.
       The decision-path nMOS at L = 0.5 um (hazard H8) is needed there.
   * - decision_time, decision_errors and the offset rows at fs_hot
     - The kit's fs section makes the pMOS fast and the nMOS slow. At 85 C the input pMOS hold
       both latch nodes near 0.5 V against the latch nMOS, and the core transient never splits
       them by VDD/2. A latch nMOS three times wider (pmos_strong_latch) decides at fs_hot, but
       it slows the decision at tt to 50.5 ns and misses sf_hot.
   * - offset_sigma and offset_spread at tt_cold, ss_cold, ff_cold and sf_cold
     - The cold latch regenerates slowly, so latch mismatch acts for longer against a weaker
       input (23.7 mV at tt_cold, 159 mV at sf_cold). These corners are outside the rows of
       kauprim architecture, Section 3.
   * - supply_current at fs_hot
     - The input pMOS on the losing node conducts for the rest of evaluation (hazard H7). The
       bench draws 1.67 uA in the core alone, and the model adds 0.5 uA of logic for 2.22 uA.
       Ending the evaluation once the decision is made removes this current.
   * - kickback at tt_hot, ff_hot and fs_hot
     - The rise of vlat couples into both inputs through the channel of the input pMOS as it
       forms. The core transient gives 35.1 mV at ff_hot with a rail-to-rail input, and the
       kickback bench 30.7 mV. The model's 40.6 mV at fs_hot is 2.3 times the core
       transient and 2.6 times the kickback bench, which gives 15.7 mV there. A slower vlat
       edge (a narrower MCLK) reduces it at the cost of decision time (pmos_limited).
   * - the stretch rows at 0.5 V and 20 MHz
     - The decision meets 25 ns only at tt_hot, and the devices are characterised at 0.6 V
       only.
   * - standby_leakage_ff_hot
     - The logic that exists leaks 480 nA at ff 85 C through its L = 0.35 um pMOS (hazard H4),
       before the enable logic is added.

The standby row at tt is a floor only. The buffers, SR latch and clock inverter leak 4.19 nA,
which leaves 0.8 nA of the 5 nA for the enable logic, the level shifter and the sleep switch.

------------------------------------------------------------------
5. Attempts
------------------------------------------------------------------

5.1 Sizings judged by the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Seven sizings were judged by the model at every corner, and the attempts table of Section 8 lists
them. The table below gives the idea and the outcome of each. "Never" in the tables means that
the model finds no decision, either because the nodes stall below the metastable level or
because an input device holds the losing node up.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Attempt
     - Outcome
   * - baseline
     - The first schematic. At vcm = VDD/2 the 1 um nMOS input carries 37 times less than the
       latch nMOS, so the offset is far beyond the input range at every corner (review R9,
       hazard H2), and the cold decision fails.
   * - nmos_long
     - nMOS pair and latch nMOS at L = 0.5 um (hazard H8). The cold decision is four times
       faster at ss_cold (1.40 us) but still out of reach, and the offset is unchanged in kind.
   * - nmos_wide
     - An 8/1 um nMOS pair against a 1/0.5 um latch nMOS. The input now out-drives the latch
       and holds the losing node at sf_cold and sf_hot, and the offset stays out of reach.
   * - pmos_first_cut
     - The 4/0.35 um pMOS pair that was probed (hazard H6). At tt 27 C it carries about 400
       times the current of the nMOS pair at the same gate drive, which holds the losing node
       up at five of the 11 corners.
   * - pmos_matched
     - A 6/0.5 um pMOS pair (3 um2, 8.9 mV of pair mismatch), a 2/0.5 um latch nMOS, a weak
       0.42/1 um latch pMOS and a 1/0.5 um MCLK. The model has it meeting every binding row
       at tt and the decision at every warm corner except fs_hot. The block's benches find the
       decision at tt, tt_hot, ss_hot and sf_hot only, and 30.7 mV of kickback at ff_hot
       (Section 5.2).
   * - pmos_strong_latch
     - The same with a 6/0.5 um latch nMOS. It decides at fs_hot, but the decision slows to
       50.5 ns at tt, over the limit, and fails at sf_hot, where the pMOS is slow.
   * - pmos_limited
     - An 8/0.5 um pMOS pair behind a 0.42/1 um MCLK. The vlat edge slows, so the worst supply
       current and kickback fall to 1.79 uA and 15.6 mV, but the decision takes 47.8 ns at tt
       and fails at sf_hot and fs_hot.

The topology attempts of Section 5.2 go beyond the sizes the model takes, so they are judged by
the block's benches alone.

5.2 Core attempts on the block's benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt is a SPICE top in attempts/ that places the parametrised cells of
attempts/cells.spice with its own sizes: the plain core (the pMOS pair of Section 5.1 on vlat),
the window core, the nMOS-pair core of the first schematic, a buffer with its first-inverter
output brought out, and the NOR SR latch. make attempts joins each top with the cells into
build/attempts/NAME/phase_sampler.spice and gives every transistor the drain and source areas and
perimeters of the kit's symbols. make attempt-benches ATTEMPT=NAME runs the block's
decks through signoff sim --schematic with signoff/attempts/attempt.toml: decide at all 11
corners, kickback and power at tt, ff_hot and fs_hot, and offset over 40 mismatch samples at tt.
make attempt-corners ATTEMPT=NAME adds kickback and power at every corner. Every bench figure of
this section comes from these targets. The runs of 2026-12-22, at the commit that adds them, were
made on netlists without junction areas and so carry no junction capacitance. window_logic and
pmos_matched were run again on 2026-12-23 on netlists with junction areas, and the other attempts
were not. The attempts are never signed off and are not in the block's layout.

The window core keeps the pMOS pair on vlat, but its drains (dl, dr) reach the latch nodes
through the pMOS switches MSWL and MSWR. MSWL is gated by the inverse of sap's buffer
first-inverter output, so once sap is read high the pair no longer feeds the losing node san,
and MSWR likewise. The window is therefore self-timed from the buffers, and it closes at each
corner when the decision has formed rather than after a set delay. In precharge both switches are
on and MEQ, an nMOS on clkg, shorts dl to dr, which clears the last decision from the inner
nodes. No node joins san and sap while the switches are open, because the switches break the
drains and not the common source. A reset of dl and dr to VSS through 1/0.5 um nMOS was run
first, on a prototype netlist that was not kept, and kicked back 26.6 mV at ff_hot, because both
drains step down together at the start of precharge and couple into the inputs. The reset,
clock-path and logic devices of every window attempt are at L = 0.5 um.

The attempts are listed below with their idea.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Attempt
     - Idea
   * - pmos_matched
     - The model's recommended sizing of Section 5.1 on the plain core, with the block's reset,
       clock inverter, buffers and SR latch as drawn (nMOS at L = 0.15 um).
   * - window_strong
     - Window core with the strong latch of hazard H13: 8/0.35 um pair, 1/0.35 um latch pMOS,
       4/0.5 um latch nMOS and 4/0.35 um MCLK, for the regeneration gain of a strong latch pMOS.
   * - window
     - Window core with the weak 0.42/1 um latch pMOS, 2/0.5 um latch nMOS and 1/0.5 um MCLK, so
       that vlat rises slowly through the pair that is on.
   * - window_bufn
     - window with the buffers' first nMOS at 2/0.5 um, which lowers the level at which a
       rising latch node is read.
   * - window_fastclk
     - window_bufn with a 4/0.5 um clock inverter nMOS and 2/0.5 um SR latch nMOS, for a faster
       clkg fall at the cold corners.
   * - window_logic
     - window_bufn with 2/0.5 um SR latch nMOS and the buffers' second pMOS at 1/0.5 um, which
       speed the SR latch at fs_cold and its input edge at sf_hot without touching the clkg edge.
   * - wellbias
     - window_bufn with the n-well of the pair, switches and latch pMOS at vnw, about 0.31 V,
       from a divider of a diode-connected pMOS and nMOS (0.42/4 um each), held by a 49 um2 MIM
       capacitor (hazard H14).
   * - wellbias_both
     - wellbias with the p-well of the latch nMOS and of the buffers' first nMOS (isolated in
       deep n-well) on the same node, so that one bias forward biases both wells by about 0.3 V.
   * - preamp
     - The pre-amplifier latch of "Exploring Speed Maximization of Frequency-to-Digital
       Conversion for Ultra-Low-Voltage VCO-Based ADCs", Section III.C: a plain core samples the
       inputs on clkg, and a second plain core with a 2/0.5 um pair senses its outputs from a
       clock that falls two inverter delays later and rises with clkg.
   * - preamp_nmos
     - preamp with the second stage on the nMOS-pair core, whose pair turns on as the first
       stage's outputs rise from their reset level.

The decide bench gives the decision time below in ns, or the number of wrong or late decisions
in the 50 cycles where any is made. The limit is 50 ns without error. The rows marked Cj were run
on netlists with junction areas, and every other row comes from the runs of 2026-12-22 without
junction capacitance.

================  ======  =======  ======  =======  ======  =======  ======  =======  ======  =======  ======
Attempt           tt      tt_cold  tt_hot  ss_cold  ss_hot  ff_cold  ff_hot  sf_cold  sf_hot  fs_cold  fs_hot
================  ======  =======  ======  =======  ======  =======  ======  =======  ======  =======  ======
pmos_matched      45.7    36 err   16.6    50 err   43.0    18 err   4 err   50 err   46.6    43 err   13 err
pmos_matched, Cj  10 err  46 err   21.1    50 err   12 err  18 err   4 err   50 err   16 err  49 err   13 err
window_strong     23.1    20 err   13.9    50 err   25.0    27.5     9.6     50 err   26.9    4 err    15.3
window            32.5    28 err   20.2    50 err   34.9    37.9     14.6    50 err   39.9    12 err   22.4
window_bufn       32.1    28 err   19.4    50 err   34.5    37.4     14.2    50 err   40.8    47.5     24.4
window_fastclk    33.2    30 err   20.0    50 err   36.1    38.0     14.3    50 err   44.3    40.4     24.9
window_logic      31.5    28 err   19.1    50 err   32.9    37.1     15.3    50 err   39.6    41.9     26.1
window_logic, Cj  38.3    30 err   22.8    50 err   40.6    44.6     17.4    49 err   47.6    9 err    29.5
wellbias          27.6    20 err   19.9    50 err   30.4    29.6     16.0    50 err   32.3    48.5     26.2
wellbias_both     25.0    14 err   16.7    50 err   27.9    25.8     11.8    50 err   30.7    4 err    16.8
preamp            10 err  46 err   23.8    50 err   48.0    16 err   15.5    50 err   12 err  42 err   4 err
preamp_nmos       18 err  50 err   30.6    50 err   42 err  22 err   4 err   50 err   50 err  42 err   4 err
================  ======  =======  ======  =======  ======  =======  ======  =======  ======  =======  ======

Kickback (mV), supply current (uA) and the offset over 40 samples at tt (sigma and the mean
plus and minus three sigma, in mV) are listed below. A supply in parentheses is the current drawn
while Q misses toggles, which the power bench does not print as a supply figure. The limits are
20 mV, 2 uA, 12 mV and ±36 mV. As in the decide table, the rows marked Cj were run on netlists
with junction areas and the others without junction capacitance.

================  =======  ===========  ===========  =========  =============  =============  =====  ===============
Attempt           Kick tt  Kick ff_hot  Kick fs_hot  Supply tt  Supply ff_hot  Supply fs_hot  Sigma  Spread
================  =======  ===========  ===========  =========  =============  =============  =====  ===============
pmos_matched      5.4      30.7         15.7         0.27       1.65           (2.23)         11.12  -33.3 to +33.4
pmos_matched, Cj  4.4      26.9         13.2         (0.30)     1.68           (2.25)         12.88  -38.4 to +38.8
window_strong     13.6     43.2         36.1         0.54       1.26           1.92           25.00  -72.6 to +77.4
window            6.1      15.8         15.9         0.43       0.87           1.19           9.83   -29.7 to +29.3
window_bufn       5.7      15.4         15.9         0.45       0.90           1.20           9.74   -29.5 to +28.9
window_fastclk    5.7      15.6         19.7         0.50       0.96           1.27           9.76   -29.5 to +29.0
window_logic      5.7      15.4         15.9         0.50       1.01           1.35           9.75   -29.5 to +29.0
window_logic, Cj  4.6      12.6         12.8         0.59       1.11           1.47           9.74   -29.5 to +29.0
wellbias          6.6      17.5         17.7         0.49       1.02           1.30           9.36   -26.9 to +29.3
wellbias_both     6.5      17.8         18.0         0.48       0.98           1.32           9.53   -27.2 to +30.0
preamp            5.5      16.9         16.9         (0.66)     1.66           2.03           13.67  -41.2 to +40.8
preamp_nmos       5.4      16.8         16.6         0.63       1.59           2.02           95.90  297.1 to +872.5
================  =======  ===========  ===========  =========  =============  =============  =====  ===============

The window cures what it was built for. It holds Q through the rail-to-rail reversals at every
warm corner, it decides at fs_hot, where the pair held both nodes of pmos_matched near 0.5 V, and
it cuts the supply at fs_hot from 2.23 uA to 1.2 uA, because the losing node no longer draws
through the pair for the rest of evaluation. As expected from hazard H16 it leaves the offset to
the pair and the latch pMOS (9.7 mV against 11.1 mV, from the wider 8/0.35 um pair). The strong
latch of window_strong decides fastest at the warm corners, but its 4/0.35 um MCLK steps vlat up
through the pair and kicks back 43.2 mV at ff_hot, and its 1/0.35 um latch pMOS doubles the
offset sigma to 25 mV. The kickback of the window attempts with a 1/0.5 um MCLK is 15.4 to
19.7 mV, and window_fastclk shows that a faster clkg edge brings it to 19.7 mV at fs_hot, so the
clock inverter is sized together with the vlat edge. Forward well bias speeds every warm corner
and cuts the errors at tt_cold from 28 to 14, but costs about 2 mV of kickback at ff_hot and
fs_hot, and with the p-well also biased it misses 4 decisions at fs_cold. The divider alone draws
0.58 nA at tt 27 C and 3.6 nA at 85 C, with vnw at 0.309 V (make well-bias-divider), which is
12 % of the 5 nA standby budget at tt. The two pre-amplifier attempts are slower than a single
core at 0.6 V and miss the decision at tt. A probe of preamp's tt run shows the first stage's
outputs at 0.24 and 0.26 V when the second stage starts, which leaves the second stage's pMOS
pair little gate drive, so the second stage resolves about 30 ns later. preamp_nmos was not
probed.

With junction capacitance window_logic decides 13 to 23 % later at every corner where it decides
(38.3 ns at tt against 31.5 ns), and it makes 9 errors at fs_cold, where it decided in 41.9 ns
without junction capacitance. Its kickback is 1.1 to 3.1 mV lower at tt, ff_hot and fs_hot, its
supply is 0.09 to 0.12 uA higher, and its offset is unchanged. pmos_matched decides only at tt_hot
on the junction netlist, and its offset sigma of 12.88 mV is over the limit. The window still
decides at fs_hot where pmos_matched does not, and it draws 1.47 uA there against 2.25 uA.

5.3 Chosen core at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

window_logic is the chosen core (Section 6). Its decision, kickback and supply at every corner
are listed below, from make attempt-benches and make attempt-corners with ATTEMPT=window_logic,
against pmos_matched from the same targets, in the units and notation of Section 5.2. The
columns marked Cj = 0 come from the runs of 2026-12-22 without junction capacitance, and the
columns marked Cj from the runs on netlists with junction areas. The offset of window_logic at tt
is 9.75 mV sigma with a spread of -29.5 to +29.0 mV, against 11.1 mV and -33.3 to +33.4 mV for
pmos_matched. With junction capacitance it is 9.74 mV and -29.5 to +29.0 mV, against 12.88 mV and
-38.4 to +38.8 mV.

=======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
\        Decide                          Kickback                        Supply
-------  ------------------------------  ------------------------------  ------------------------------
\        window_logic    pmos_matched    window_logic    pmos_matched    window_logic    pmos_matched
-------  --------------  --------------  --------------  --------------  --------------  --------------
Corner   Cj = 0  Cj      Cj = 0  Cj      Cj = 0  Cj      Cj = 0  Cj      Cj = 0  Cj      Cj = 0  Cj
=======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
tt       31.5    38.3    45.7    10 err  5.7     4.6     5.4     4.4     0.50    0.59    0.27    (0.30)
tt_cold  28 err  30 err  36 err  46 err  1.6     1.2     1.1     0.7     (0.13)  (0.14)  (0.06)  (0.08)
tt_hot   19.1    22.8    16.6    21.1    9.5     7.9     11.8    9.9     0.65    0.76    0.63    0.67
ss_cold  50 err  50 err  50 err  50 err  0.4     0.2     0.1     0.1     (0.07)  (0.07)  (0.04)  (0.05)
ss_hot   32.9    40.6    43.0    12 err  5.3     4.2     4.8     3.1     0.53    0.63    0.30    0.35
ff_cold  37.1    44.6    18 err  18 err  4.9     4.1     6.6     5.5     0.46    0.53    (0.11)  (0.13)
ff_hot   15.3    17.4    4 err   4 err   15.4    12.6    30.7    26.9    1.01    1.11    1.65    1.68
sf_cold  50 err  49 err  50 err  50 err  0.3     0.2     0.1     0.1     (0.04)  (0.04)  (0.03)  (0.04)
sf_hot   39.6    47.6    46.6    16 err  7.6     6.0     19.1    14.6    0.49    0.56    0.24    (0.17)
fs_cold  41.9    9 err   43 err  49 err  4.7     3.9     3.9     2.7     0.53    0.59    (0.15)  (0.16)
fs_hot   26.1    29.5    13 err  13 err  15.9    12.8    15.7    13.2    1.35    1.47    (2.23)  (2.25)
=======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

The chosen core meets the kickback row at all 11 corners, the supply row at every corner where it
decides and the offset rows at tt, with and without junction capacitance. The decision rows are
met at eight corners without junction capacitance. With junction capacitance they are met at
seven, because fs_cold makes 9 errors, and sf_hot decides 2.4 ns inside the limit. At tt_cold,
ss_cold and sf_cold Q misses every toggle of the power bench, so no supply figure is printed
there.

5.4 Rows out of reach
~~~~~~~~~~~~~~~~~~~~~

decision_time and decision_errors stay unmet at tt_cold, ss_cold and sf_cold for every attempt.
At ss_cold and sf_cold the pMOS pair and the pMOS switches carry too little at -40 C. A probe of
window_bufn's ss_cold decide run (the run's deck with the inner nodes written out) shows the latch
nodes rising by less than 30 mV in the 50 ns of evaluation, with dl near 0.3 V, which leaves the
switch MSWL about 0.3 V of source-gate voltage, well below its threshold at ss -40 C. The same
probe shows two hazards that remain at ss_cold. The buffer's first inverter has not recovered
from the last decision when the next evaluation starts (san_mid at 0.34 V), so one switch starts
the cycle partly open, and MEQ leaves 0.19 V between dl and dr. pmos_matched, which has no
switch, also makes 50 errors there, so the pair itself is too weak, as Section 4 found for every
sizing. At tt_cold the window core splits the nodes too slowly. In window_logic's tt_cold run
without junction capacitance the latch nodes stand at 0.28 and 0.23 V 48 ns into evaluation, so
the split has not yet regenerated. Forward well bias (wellbias_both) brings the decision forward enough to cut the
errors to 14, and a probe of its tt_cold run shows the remaining errors to be correct decisions
that reach Q after the falling CLK edge.
The three attempts recorded for these rows, each short enough to stand as an out_of_reach record
of the locked limits file, are these:

1. window_logic, the self-timed input window with logic at L = 0.5 um: 30 errors in 50 cycles at
   tt_cold, 50 at ss_cold and 49 at sf_cold with junction capacitance, against 28, 50 and 50
   without it (make attempt-benches ATTEMPT=window_logic).
2. wellbias_both, the window core with both wells forward biased by about 0.3 V from a
   mid-rail divider: 14 errors at tt_cold, 50 at ss_cold and sf_cold, and 4 at fs_cold (make
   attempt-benches ATTEMPT=wellbias_both).
3. preamp, the pre-amplifier latch of "Exploring Speed Maximization of Frequency-to-Digital
   Conversion for Ultra-Low-Voltage VCO-Based ADCs", Section III.C, ahead of a second plain
   core: 46 errors at tt_cold and 50 at ss_cold and sf_cold, and 10 at tt (make
   attempt-benches ATTEMPT=preamp).

The wellbias_both and preamp figures come from the runs without junction capacitance. The best
figure of the rows at these corners is 14 errors at tt_cold (wellbias_both). At ss_cold and
sf_cold every attempt makes 50 errors, with no decision within 50 ns, except window_logic with
junction capacitance, which makes one correct decision in time at sf_cold and 49 errors. The
stretch rows at 0.5 V and 20 MHz miss at every corner for every window attempt.

5.5 Rows met at some corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For the chosen core, decision_time and decision_errors pass at tt, tt_hot, ss_hot, ff_cold,
ff_hot, sf_hot, fs_cold and fs_hot without junction capacitance. With junction capacitance they
pass at the same corners except fs_cold. A project row with the same limits at the met corners
lets a met corner gate CI, and the half_width_input and clock_device_shrunk faults can then point
at it. The supply row passes at the same eight corners with and without junction capacitance,
kickback at all 11, and the offset rows at tt, where the specification holds them.

5.6 Precharge path
~~~~~~~~~~~~~~~~~~

With junction areas the block's schematic makes 13 errors at fs_cold. In precharge the losing
latch node is low, so MPL or MPR stays on and joins the winning node to vlat, and vlat reaches
the inner node of the winning side through the input device that is on and the switch that is
still closed. MRL or MRR (1/0.5 um) clears this whole node alone. At fs -40 C it reaches VSS
only at the end of precharge, so the winning buffer output is still high when the next
evaluation starts. A wider reset adds load to the latch nodes and slows the decision. Each
attempt below adds a precharge path to window_block, which is window_logic with the four sizes
of the block (Section 6.1), and every added device is at L = 0.5 um.

window_block decides at tt in 29.48 ns, as the block's xschem netlist does (signoff sim
signoff/phase_sampler.toml decide --corner tt --schematic), and makes the same 13 errors at
fs_cold.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Attempt
     - Idea
   * - window_block
     - window_logic with MCKN 4/0.5 um, MCLK 2/0.5 um, the buffers' second pMOS 2/0.5 um and the
       SR latch pMOS 2/0.5 um, the baseline of every precharge attempt.
   * - window_vlat_reset
     - MRV, an nMOS from vlat to VSS on clkg (1/0.5 um), clears the common source directly.
   * - window_switch_open
     - MWL and MWR become NAND gates of the buffer tap and CLK (added pull-ups MWLC and MWRC and
       series nMOS MWLS and MWRS, 0.42/0.5 um each), so both switches are open in precharge and
       the reset clears the latch node alone. dl and dr stay joined by MEQ.
   * - window_node_equal
     - MEQS, an nMOS between san and sap on clkg (1/0.5 um), gives the winning node a second path
       to VSS through the losing node's reset and latch nMOS.
   * - window_drain_reset
     - MRDL and MRDR, an nMOS from each of dl and dr to VSS on clkg (1/0.5 um each), the reset
       that was dropped for 26.6 mV of kickback at ff_hot on a netlist without junctions.

The decide bench gives the figures below, in the units and notation of Section 5.2. They were
run on the junction netlists on 2026-12-23 with make attempt-benches ATTEMPT=NAME for
window_block and window_node_equal, and with its decide run alone (signoff sim
signoff/attempts/attempt.toml --schematic -D attempt=NAME decide) for the other three.

==================  ======  =======  ======  =======  ======  =======  ======  =======  ======  =======  ======
Attempt             tt      tt_cold  tt_hot  ss_cold  ss_hot  ff_cold  ff_hot  sf_cold  sf_hot  fs_cold  fs_hot
==================  ======  =======  ======  =======  ======  =======  ======  =======  ======  =======  ======
window_block        29.4    26 err   16.9    50 err   30.5    36.4     14.1    50 err   36.7    13 err   24.5
window_vlat_reset   30.4    28 err   17.3    50 err   31.6    37.3     14.3    50 err   38.2    42.5     24.8
window_switch_open  29.1    26 err   16.0    50 err   28.4    1 err    13.9    50 err   34.9    4 err    25.7
window_node_equal   30.8    28 err   17.5    50 err   31.9    37.9     14.4    50 err   38.5    42.8     25.0
window_drain_reset  32.0    30 err   17.8    50 err   33.3    39.6     14.3    50 err   41.0    43.8     24.8
==================  ======  =======  ======  =======  ======  =======  ======  =======  ======  =======  ======

The kickback in mV at every corner is listed below, run on the junction netlists with make
attempt-corners ATTEMPT=NAME on 2026-12-23.

==================  ======  =======  ======  =======  ======  =======  ======  =======  ======  =======  ======
Attempt             tt      tt_cold  tt_hot  ss_cold  ss_hot  ff_cold  ff_hot  sf_cold  sf_hot  fs_cold  fs_hot
==================  ======  =======  ======  =======  ======  =======  ======  =======  ======  =======  ======
window_block        4.6     1.2      11.2    0.3      5.0     4.0      20.7    0.4      5.7     5.7      26.8
window_vlat_reset   7.6     1.8      13.5    0.3      6.9     6.8      22.4    0.5      8.8     6.0      26.6
window_switch_open  7.5     1.2      16.0    0.3      7.1     6.3      28.4    0.4      3.8     9.3      31.4
window_node_equal   6.3     1.6      10.9    0.3      5.7     5.7      19.9    0.3      6.6     5.5      25.4
window_drain_reset  8.1     1.8      14.2    0.3      7.4     7.3      23.7    0.6      8.6     5.6      25.4
==================  ======  =======  ======  =======  ======  =======  ======  =======  ======  =======  ======

The supply current in uA at every corner is listed below, from the same make attempt-corners
runs. A figure in parentheses is the current drawn while Q misses toggles.

==================  ======  =======  ======  =======  ======  =======  ======  =======  ======  =======  ======
Attempt             tt      tt_cold  tt_hot  ss_cold  ss_hot  ff_cold  ff_hot  sf_cold  sf_hot  fs_cold  fs_hot
==================  ======  =======  ======  =======  ======  =======  ======  =======  ======  =======  ======
window_block        0.67    (0.17)   0.87    (0.10)   0.72    0.60     1.29    (0.05)   0.66    0.65     1.68
window_vlat_reset   0.73    (0.23)   0.93    (0.15)   0.79    0.66     1.34    (0.05)   0.72    0.74     1.74
window_switch_open  0.67    (0.20)   0.88    (0.14)   0.71    0.60     1.29    (0.06)   0.65    0.70     1.64
window_node_equal   0.70    (0.19)   0.91    (0.11)   0.76    0.63     1.32    (0.05)   0.69    0.72     1.73
window_drain_reset  0.75    (0.23)   0.94    (0.12)   0.80    0.67     1.34    (0.05)   0.74    0.76     1.75
==================  ======  =======  ======  =======  ======  =======  ======  =======  ======  =======  ======

The offset over 40 samples at tt is listed below, in mV, run on the junction netlists with make
attempt-benches ATTEMPT=NAME on 2026-12-23. It was not run for the three attempts that kick back
more than window_block at ff_hot.

==================  =====  ===============
Attempt             Sigma  Spread
==================  =====  ===============
window_block        9.67   -29.3 to +28.7
window_node_equal   9.77   -29.6 to +29.0
==================  =====  ===============

window_vlat_reset, window_node_equal and window_drain_reset each decide fs_cold without error
and keep every corner that window_block meets, at 0.9 to 2.5 ns more at tt. window_switch_open
leaves vlat, dl and dr charged through precharge, misses fs_cold and ff_cold, and kicks back
28.4 mV at ff_hot and 31.4 mV at fs_hot, because CLK now drives the switch gates directly. The
vlat reset and the drain reset kick back more than window_block at ff_hot (22.4 and 23.7 mV).

The chosen path is window_node_equal, one nMOS (MEQS, 1/0.5 um) with its drain on san, its gate
on clkg, its source on sap and its body on VSS. It is the only attempt that lowers the kickback
at ff_hot and fs_hot, the two corners where the junction schematic is over 20 mV, it meets the
supply at every corner where it decides, and it leaves the offset at 9.77 mV. It does not meet
the rule that an attempt kicks back no more than window_block at every corner: it kicks back
0.4 to 1.7 mV more at tt, tt_cold, ss_hot, ff_cold and sf_hot, where the figure stays under
7 mV. The extra peak comes early in precharge on the rail-to-rail cycles, when the faster
discharge of vlat couples through the input device that is on. Every attempt that clears
fs_cold has it, and a slower equaliser (window_node_equal_long below) keeps it, so no attempt
of this section meets the rule at every corner. The 20 mV limit itself is judged on the
extraction (results, Section 2).

Further sizes were run at single corners on the junction netlists (signoff sim
signoff/attempts/attempt.toml --schematic -D attempt=NAME with decide or kickback and the
corners listed). The margin at fs_cold is read as the highest buffer output at a rising CLK
edge (cleared in the decide log), which must stay under VDD/2. It is 612 mV for window_block and
154 mV for window_node_equal.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Attempt
     - Result
   * - window_node_equal_narrow
     - MEQS at 0.42/0.5 um. fs_cold decides in 42.0 ns with cleared at 270 mV, and the kickback
       at tt is 5.9 mV.
   * - window_node_equal_wide
     - MEQS at 2/0.5 um. fs_cold decides in 44.1 ns with cleared at 36 mV, and the kickback is
       6.8, 19.2 and 24.0 mV at tt, ff_hot and fs_hot, but tt takes 32.0 ns.
   * - window_vlat_reset_narrow
     - MRV at 0.42/0.5 um. The kickback is 20.5 mV at ff_hot and 26.9 mV at fs_hot, over
       window_block at fs_hot.
   * - window_equal_vlat
     - MEQS and MRV at 1/0.5 um each. fs_cold decides in 43.8 ns, but the kickback is 26.2 mV at
       ff_hot.
   * - window_node_equal_long
     - MEQS at 0.84/1 um, the slowest equaliser that the layout can draw as two halves. fs_cold
       decides in 43.1 ns with cleared at 137 mV and tt in 31.0 ns, and the kickback is 5.9,
       5.3, 5.4, 6.1 and 5.6 mV at tt, ss_hot, ff_cold, sf_hot and fs_cold, still over
       window_block at the first four.
   * - window_node_equal_drawn
     - MEQS at 4/0.5 um, two 2/0.5 um halves whose drain and source pads reach both latch tracks.
       fs_cold decides in 46.7 ns, but tt takes 34.5 ns, and the kickback is 7.0, 19.1 and
       21.3 mV at tt, ff_hot and fs_hot.

------------------------------------------------------------------
6. Recommended core and sizing
------------------------------------------------------------------

The recommended core is window_logic: the pMOS pair on vlat with its drains switched off the
latch nodes by the opposite buffer, the equaliser MEQ on the inner nodes, and the reset, clock
path and logic at L = 0.5 um. Its devices are listed below. The core is drawn in xschem as
window_core, tap_buffer and sr_latch under phase_sampler, which tests/test_window_schematic.py
compares device by device with the window_logic netlist. The block's schematic and layout are
built from these cells, with four devices widened for the load of the extracted layout
(Section 6.1) and the latch-node equaliser MEQS of Section 5.6 added.

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - Device
     - W / L (um)
     - Reason
   * - MINP, MINN
     - 8 / 0.35
     - 2.8 um2 holds the offset sigma at 9.75 mV, and the pair out-drives the weak latch pMOS
       so that it sets the decision
   * - MSWL, MSWR
     - 2 / 0.35
     - the window switches, each gated from the opposite buffer through MWL or MWR
   * - MEQ
     - 1 / 0.5
     - equalises dl and dr in precharge without stepping them to VSS
   * - MPL, MPR
     - 0.42 / 1
     - weak, so the latch pMOS mismatch adds little to the offset
   * - MNL, MNR
     - 2 / 0.5
     - pull the losing node down once the pair's path to it is cut
   * - MCLK
     - 1 / 0.5
     - a slow vlat edge keeps the kickback at or below 15.9 mV at every corner
   * - MRL, MRR
     - 1 / 0.5
     - reset the latch nodes, at L = 0.5 um for fs_cold
   * - MEQS (block only)
     - 1 / 0.5
     - joins san and sap in precharge, so that the winning node, vlat and the inner node behind
       the closed switch clear through both resets at fs_cold (Section 5.6)
   * - MWLP, MWRP and MWLN, MWRN
     - 0.42 / 0.5 each
     - the inverters that gate the switches from the buffers' first-inverter outputs
   * - MCKP, MCKN
     - 1 / 0.5 and 2 / 0.5
     - the clock inverter, sized with MCLK for the kickback at fs_hot
   * - buffer MP1, MN1
     - 0.42 / 0.5 and 2 / 0.5
     - the first inverter reads a rising latch node early
   * - buffer MP2, MN2
     - 1 / 0.5 and 1 / 0.5
     - the second inverter drives the SR latch input at sf_hot
   * - SR latch pMOS and nMOS
     - 1 / 0.5 and 2 / 0.5
     - the nMOS pull the opposite output down at fs_cold

The decision at tt_cold, ss_cold and sf_cold and the stretch rows remain out of reach (Section
5.4) and stay in signoff/pending. The fs_cold decision had 8.1 ns of margin on the schematic
without junction capacitance. With junction capacitance window_logic makes 9 errors there and the
block's schematic 13, and with MEQS the block's schematic decides it in 42.2 ns, while the
extracted layout still misses it (Section 6.1 and results, Section 2).

6.1 Sizes for the extracted layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block's schematic takes window_logic's sizes with the four changes listed below, and adds
MEQS (Section 5.6). Each size change was
made to meet the benches on the extracted netlist, which gives each latch node 6.9 fF of wiring,
san_mid and sap_mid 6.3 fF, dl and dr 7.9 fF, Q and QB 8.5 fF and clkg 18.3 fF (signoff extract of
the window layout). The changes are the ones that tests/test_window_schematic.py lists.

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 42

   * - Device
     - window_logic
     - Block
     - Reason
   * - MCKN
     - 2 / 0.5
     - 4 / 0.5
     - clkg reaches 60 mV of VSS 2.76 ns after CLK at tt 27 C on the extracted compact
       layout, and a stronger driver kicks back over 20 mV at fs_hot (Section 6.2)
   * - MCLK
     - 1 / 0.5
     - 1.74 / 0.5
     - a faster vlat edge for the wired latch nodes, held under the kickback limit at fs_hot
       (Section 6.2)
   * - buffer MP2
     - 1 / 0.5
     - 2 / 0.5
     - san_buf rises faster into its wiring and the SR latch
   * - SR latch pMOS
     - 1 / 0.5
     - 2 / 0.5
     - the stacked pMOS raise Q or QB faster into 8.5 fF of wiring and the 5 fF load

The decide bench on the extracted netlist (signoff sim decide, all 11 corners) gave the figures
below while the sizes and the floorplan were changed. An earlier floorplan carried 16.7 fF on
san_mid and sap_mid. None of the intermediate layouts is kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 44 14 42

   * - Layout and sizes
     - tt
     - Corners that decide
   * - first window floorplan, window_logic sizes with MCKN 4 um
     - 20 errors
     - tt_hot, ff_hot
   * - latch nodes on local tracks, window_logic sizes with MCKN 4 um
     - 18 errors
     - tt_hot, ff_hot, fs_hot
   * - the same, MCLK 2 um
     - 10 errors
     - tt_hot, ff_hot, fs_hot
   * - the same, MCLK, MP2 and SR latch pMOS 2 um
     - 48.7 ns
     - tt, tt_hot, ff_hot, fs_hot
   * - block layout with the second buffer inverter in the core rows, block sizes
     - 44.6 ns
     - tt, tt_hot, ss_hot, ff_hot, fs_hot

The block's schematic was run on the junction netlist, written by make netlists, with signoff sim
signoff/phase_sampler.toml decide kickback power offset --schematic, once without MEQS
(--out build/block-schematic) and once with it and MCKN at 5/0.5 um (--out
build/block-schematic-meqs). Its figures
at every corner are listed below in the notation of Section 5.2, beside the figures that the
study gave for the earlier schematic netlist in xschem's LVS format, which carries no junction
capacitance and no MEQS (columns Cj = 0). The study gave no other figures for that netlist.

=======  ======  ========  ======  ======  ========  ======  ======  ========
\        Cj, without MEQS          Cj, with MEQS             Cj = 0
-------  ------------------------  ------------------------  ----------------
Corner   Decide  Kickback  Supply  Decide  Kickback  Supply  Decide  Kickback
=======  ======  ========  ======  ======  ========  ======  ======  ========
tt       29.5    4.6       0.67    30.6    6.2       0.71    24.4
tt_cold  26 err  1.2       (0.17)  28 err  1.5       (0.20)
tt_hot   16.9    11.2      0.87    17.4    11.1      0.92
ss_cold  50 err  0.3       (0.10)  50 err  0.3       (0.12)
ss_hot   30.5    5.0       0.72    31.7    5.6       0.77
ff_cold  36.5    4.1       0.60    37.9    5.7       0.64
ff_hot   14.2    20.7      1.29    14.4    20.2      1.33            29.5
sf_cold  50 err  0.4       (0.05)  50 err  0.4       (0.05)
sf_hot   36.7    5.7       0.66    38.5    6.5       0.70
fs_cold  13 err  5.7       0.65    42.2    5.5       0.73    4 err
fs_hot   24.5    26.8      1.68    24.9    26.4      1.74            33.9
=======  ======  ========  ======  ======  ========  ======  ======  ========

The offset at tt over 40 samples is 9.11 mV sigma with a spread of -24.4 to +30.3 mV without
MEQS, and 9.43 mV with a spread of -25.2 to +31.4 mV with it. With junction capacitance and
without MEQS the block decides at the same seven corners as window_logic and makes 13 errors at
fs_cold, against 4 without junction capacitance. With MEQS it decides at eight corners, fs_cold
among them. Its schematic kickback of 26.4 mV at fs_hot and 20.2 mV at ff_hot is over the 20 mV
limit, while the extracted netlist gives 17.1 mV and 15.4 mV (results, Section 2), because the wiring on clkg and vlat slows
the vlat edge that couples into the inputs. Only the extracted figures are signed off.

The attempts of Section 5.2 that were not run again carry no junction capacitance. Going by
window_logic and pmos_matched, their decision times are optimistic and their kickback
pessimistic. The capacitance-injection probes behind the reasons above were run from a script
that was not committed.

6.2 Clock sizes for the compact layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The window layout was drawn with MCKN at 5/0.5 um and MCLK at 2/0.5 um. The compact layout
(results, Section 2) draws the core as finger rows that share their drains, so vlat, dl and the
latch nodes carry less diffusion and the vlat edge is faster. Its first extraction with those
sizes decided ff_cold and sf_hot, but kicked back 21.9 mV at ff_hot and 22.7 mV at fs_hot
(signoff sim decide kickback on all 11 corners, --out build/probe-compact2). The largest
departure comes 2.0 to 3.3 ns after CLK crosses VDD/2 in a rail-to-rail cycle, while vlat rises
under the input device that is on.

The clock sizes were then run on the extracted netlist of the final layout with only the widths
of the clock devices edited, as signoff sim signoff/attempts/attempt.toml --schematic with
decide and kickback, and with the clkg edge bench of tests/test_clkg_edge.py at fs_hot. The
edited devices keep the drain and source areas of the block. The results are listed below, with
the total width of each device in um at L = 0.5 um, the kickback in mV, the decision time in ns
and the time for clkg to reach 60 mV of VSS in ns. None of the edited netlists is kept in the
repository.

=====  =====  ===========  ===========  =========  =========  ===========
MCKN   MCLK   Kick ff_hot  Kick fs_hot  sf_hot     ff_cold    clkg fs_hot
=====  =====  ===========  ===========  =========  =========  ===========
5      1.74   18.99        21.28        49.49      45.32
5      1.6    17.87        20.39        1 error    46.43
5      1.5    17.11        19.71        10 errors  47.32      2.88
4.5    1.6    17.83        19.69        2 errors   46.58      3.12
4.5    1.74   18.98        20.48        49.55                 3.14
4      1.74   18.92        19.48        49.63      45.69      3.42
=====  =====  ===========  ===========  =========  =========  ===========

The bottom row is the block (sign-off run of results, Section 2). No pair of sizes meets all
three of the 20 mV kickback at fs_hot, the decision at sf_hot and clkg within 60 mV of VSS
3 ns after CLK at fs_hot. The kickback and the clkg edge both follow the strength of MCKN,
because a faster clkg edge turns MCLK on sooner, and MCLK below 1.74 um loses the decision at
sf_hot. The block keeps the decision at sf_hot and the kickback row, and its clkg edge at
fs_hot, where it still decides in 42.9 ns, is a listed miss of tests/test_clkg_edge.py. A
clkg with less wiring (15.4 fF against the plan's 7.3 fF) would speed both edges, so the
choice is to be made again on the next extraction.

At fs_cold the extracted block makes 46 errors, while the junction schematic decides there in
42.2 ns. The same decide runs with capacitances of the extracted netlist removed give 32 errors
without those on clkg, 24 without those on san and sap, 33 without those on vlat, dl and dr,
and 16 without any. clkg is still 502 mV above VSS 3 ns after CLK at fs_cold, so the clock
driver sized for the kickback at fs_hot costs that corner before the wiring does.

------------------------------------------------------------------
7. Input-pair width
------------------------------------------------------------------

strongarm_sampler is the four-stack StrongARM of "Exploring Speed Maximization of
Frequency-to-Digital Conversion for Ultra-Low-Voltage VCO-Based ADCs", Section III.A, drawn as
the complement of its Fig. 5(a). The clock device is the sampler's pMOS MCLK on clkg, a pMOS input
pair sits in series between vlat and the latch pMOS, and reset nMOS clear san, sap and the two
stack nodes (tl, tr) while clkg is high. Its latch nodes therefore start low like those of
first_sampler, the first top level, so the same clock inverter, buffers and NOR SR latch follow
it. Its latch, clock and reset devices have the sizes of first_sampler. It is a comparison design
and is never signed off.

python -m kauprim.width_study takes each sampler's netlist as xschem writes it and changes only
MINP and MINN. The netlists carry the kit's drain and source areas and perimeters on every
transistor, and the resized pair keeps them as expressions of its new W. The three designs of the
sweep are listed below. Each pair is at the kit's minimum
length for its polarity, as the source sweeps minimum-length devices, and every other device is
that of the first schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 28 12 40

   * - Design
     - Input pair
     - L (um)
     - Position
   * - strongarm
     - pfet_01v8_lvt
     - 0.35
     - in series, from vlat to the latch pMOS sources
   * - modified_nmos
     - nfet_01v8_lvt
     - 0.15
     - beside the latch nMOS, as in the source
   * - modified_pmos
     - pfet_01v8_lvt
     - 0.35
     - beside the latch pMOS, sources on vlat

Each point runs at tt 27 C with VDD = 0.6 V, vcm = VDD/2, 2 ns CLK edges and 5 fF on Q and QB.
A first evaluation takes the opposite sign rail to rail, so the measured one must flip the SR
latch. The decision time runs from CLK rising through VDD/2 to Q crossing VDD/2, and the latch
time from clkg falling through VDD/2 to the latch nodes splitting by VDD/2. The evaluation lasts
1000 ns, and a point whose outputs have not flipped by then has no decision. The sweep covers 0.5
to 16 um as in the source, and is extended to 128 um to show where a minimum beyond that lies.
The table at the end of this section and the figure below come from the last run of
python -m kauprim.width_study --jobs 2 (54 points, 320 s) on netlists with junction areas. make
plots draws the figure from the table into doc/width_study.png, which is not committed.

.. figure:: width_study.png
   :width: 100%

   Decision and latch time against input-pair width at tt 27 C, from the width sweep table.

Every design has a shortest decision somewhere in the extended sweep, at a width set by the
current its input pair carries against the latch. The results of the trend tests in
tests/test_width_study.py are listed below. A modified sampler passes when its shortest decision
lies strictly inside 0.5 to 16 um and the 16 um point is at least 10 % longer. The StrongARM
passes when no wider point decides later than a narrower one.

.. list-table::
   :header-rows: 1
   :widths: 20 10 16 54

   * - Design
     - dv (mV)
     - Result
     - Figures
   * - modified_pmos
     - 10
     - passes
     - 18.9 ns at 4 um, 34.0 ns at 8 um, no decision from 16 um
   * - modified_pmos
     - 200
     - listed miss
     - 14.5 ns at 2 um and 16.0 ns at 16 um, a rise of 9.8 %
   * - modified_nmos
     - 10
     - listed miss
     - 38.0 ns at 8 um and 39.7 ns at 16 um, a rise of 4.4 %, then 75.6 ns at 128 um
   * - modified_nmos
     - 200
     - listed miss
     - 18.0 ns at 8 and 16 um, shortest at 16 um, then 29.8 ns at 128 um
   * - strongarm
     - 10
     - passes
     - falls from 46.1 ns at 0.5 um to 22.8 ns at 16 um
   * - strongarm
     - 200
     - listed miss
     - falls from 24.5 ns to 17.1 ns at 8 um, and 17.6 ns at 16 um

The pMOS pair beside the latch pMOS reproduces the source's trend at 10 mV. Beyond 4 um it holds
both latch nodes up against the 1 um latch nMOS, so the split stalls under VDD/2 from 8 um and the
outputs no longer flip from 16 um. At 200 mV the same pair levels off, because about 11 ns of its
14.5 ns is the clock inverter, the buffers and the SR latch. Its latch time alone has its minimum
of 3.51 ns at 4 um and grows to 5.04 ns at 32 um.

At vcm = 0.3 V a 1 um nMOS input device carries 37 times less than the latch nMOS (attempts
table), so the pair approaches the latch's current only near 16 um. At 10 mV the shortest
decision is 38.0 ns at 8 um, and the 16 um point is only 4.4 % longer. At 200 mV the decision time
levels off at 18.0 ns from 8 um and is shortest at 16 um. At both amplitudes the decision time
rises clearly only beyond the source's range.

The StrongARM falls as in the source at 10 mV, and levels off at 200 mV from 4 um, with the 16 um
point 0.5 ns slower than the 8 um one. In the extended widths it also turns. Its decision time is
shortest at 16 um for 10 mV and at 8 um for 200 mV, and reaches 35.8 ns and 27.4 ns at 128 um. A
single run of the two 128 um points with MCLK widened from 4 to 32 um cut the latch time from
17.6 to 9.72 ns at 10 mV and from 10.3 to 7.05 ns at 200 mV, so MCLK's current is part of the
cause.

The comparison of the source holds between the structures. At 1 um and 10 mV the modified sampler
with the pMOS pair decides in 20.7 ns against 35.6 ns for the StrongARM, whose shortest decision
in the source's range is 22.8 ns at 16 um.

No point decides wrongly. On the earlier netlists without junction areas the modified sampler
with a 0.5 um nMOS pair resolved a 200 mV input the wrong way, because the reset feedthrough drove
both latch nodes about 29 mV below VSS, where the input device with the higher gate conducts more
in reverse (review R3). With the junction areas the same point decides correctly in 35.3 ns.

The sweep's decision time at 1 um is compared with kauprim.sizing for both pairs and both
amplitudes by test_model_decision_within_factor_of_two, in the width model table below. The model
gives 0.61 to 0.89 times the sweep. The first comparison gave 0.50 for the pMOS pair at 200 mV,
because the model took every logic stage at full drive from the start of its input edge. The
model now adds half of each input transition (Section 1), which brought the clock inverter from
0.49 ns to 1.49 ns against 1.77 ns in the sweep. test_latch_time_against_core_bench compares the
sweep's latch time with the core bench of Section 3 at one point, with junction areas in both
(junctions=True in the core bench). With the nMOS pair at 1 um and 10 mV the sweep gives 37.3 ns
and the core bench, which drives clkg directly, 35.3 ns, a ratio of 1.06.

.. include:: width_tables.rst

------------------------------------------------------------------
8. Tables
------------------------------------------------------------------

The tables below are written by python -m kauprim.study, which runs the model and the core
bench. test_committed_model_tables_are_current, test_committed_model_columns_are_current and
test_second_source_within_factor_of_two in tests/test_sizing.py compare them with the model on
every test run.

.. include:: sizing_tables.rst
