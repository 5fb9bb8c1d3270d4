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
Section 5. The nMOS pair is predicted 1.06 to 1.49 times too slow, because the transient builds
a larger early imbalance while the nodes recover from the reset feedthrough than the model's
integral of the input current does. The pMOS pair is predicted 0.65 to 0.77 times too fast. The
pMOS pair at 8 um never splits by VDD/2 at 1 and 10 mV in either, because the input device holds
the losing node up against the 1 um latch nMOS. One point is a listed miss. At 4 um and 1 mV the
model's settled split lies 1 mV under VDD/2, so it counts no decision, while the transient
settles just above VDD/2 after 26.4 ns. The comparison is run by
test_latch_time_within_factor_of_two in tests/test_sizing.py.

test_latch_time_against_hand_calculation compares one point with a hand calculation written out
in the test. At tt 27 C the present schematic balances near 0.444 V, where 40.3 nA in each half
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
(pmos_matched, Section 6) at every row and corner of the specification, with its margin. The
transient table gives the latch time of the same sizing from the core transient at every corner,
and it overrides the model where the two disagree. The limits file holds the offset rows at every
corner, while kauprim architecture, Section 3, names tt only, so both are shown. The wake rows and
the area are outside the model.

The rows below are met at tt 27 C by both the model and the bench.

.. list-table::
   :header-rows: 1
   :widths: 24 24 26 26

   * - Row
     - Model
     - Bench
     - Limit
   * - decision_time
     - 29.1 ns
     - 33.4 ns latch time, plus 5.55 ns of logic from the model
     - at most 50 ns
   * - decision_errors
     - 0
     - sign correct at 10 mV
     - 0
   * - offset_sigma
     - 10.3 mV
     - gate shifts referred within 1.33 times of the model
     - at most 12 mV
   * - supply_current
     - 0.288 uA
     - 0.168 uA without the clock inverter and SR latch
     - at most 2 uA
   * - kickback
     - 19.8 mV
     - 5.63 mV rail to rail, 1.16 mV at 10 mV
     - at most 20 mV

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
       forms. The bench gives 35.1 mV at ff_hot with a rail-to-rail input. The model's 40.6 mV
       at fs_hot is 2.3 times the bench, so fs_hot is less certain. A slower vlat edge (a
       narrower MCLK) reduces it at the cost of decision time (pmos_limited).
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
     - The present schematic. At vcm = VDD/2 the 1 um nMOS input carries 37 times less than the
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
       0.42/1 um latch pMOS and a 1/0.5 um MCLK. It meets every binding row at tt and the
       decision at every warm corner except fs_hot.
   * - pmos_strong_latch
     - The same with a 6/0.5 um latch nMOS. It decides at fs_hot, but the decision slows to
       50.5 ns at tt, over the limit, and fails at sf_hot, where the pMOS is slow.
   * - pmos_limited
     - An 8/0.5 um pMOS pair behind a 0.42/1 um MCLK. The vlat edge slows, so the worst supply
       current and kickback fall to 1.79 uA and 15.6 mV, but the decision takes 47.8 ns at tt
       and fails at sf_hot and fs_hot.

Forward body bias of the latch, the pre-amplifier stage of "Exploring Speed Maximization of
Frequency-to-Digital Conversion for Ultra-Low-Voltage VCO-Based ADCs", Section III.C, and a
self-timed end of evaluation were not tried, because each changes the topology beyond the sizes
the model takes. They remain the candidates for the cold decision and for the supply current at
fs_hot.

------------------------------------------------------------------
6. Recommended input pair and first sizing
------------------------------------------------------------------

The recommended input pair is pMOS, in parallel with the latch pMOS and with its sources on vlat
(pmos_matched). The first sizing is listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Device
     - W / L (um)
     - Reason
   * - MINP, MINN
     - 6 / 0.5
     - 3 um2 keeps the pair's own mismatch at 8.9 mV, and L = 0.5 um keeps its current at the
       hot fast corners below that of L = 0.35 um
   * - MNL, MNR
     - 2 / 0.5
     - strong enough to pull the losing node down against the input pMOS at every warm corner
       except fs_hot, and at L = 0.5 um for the cold corners (hazard H8)
   * - MPL, MPR
     - 0.42 / 1
     - weak, so the input pair sets the decision and the latch pMOS mismatch adds little
   * - MCLK
     - 1 / 0.5
     - enough current for a 29 ns decision at tt with a slower vlat edge than 4 um
   * - MRL, MRR
     - 1 / 0.15
     - unchanged

The reasons are these. Only a pMOS pair brings the offset within the specification at
vcm = VDD/2, because an nMOS pair there carries tens of times less than the latch (review R9).
The pMOS pair also keeps the reset feedthrough harmless, because its sources sit on vlat rather
than on VSS, so it cannot conduct in reverse when the latch nodes dip below VSS (review R3). The
warm corners decide within 50 ns in the core transient except fs_hot.

The layout issue should also take the buffers' and SR latch's nMOS to L = 0.5 um, which the
fs_cold decision needs, and add an end of evaluation once the decision is made, which the supply
current and the held node at fs_hot need. The decision at tt_cold, ss_cold and sf_cold, the
offset at the cold corners and the kickback at the hot fast corners remain out of reach for this
topology and stay in signoff/pending.

------------------------------------------------------------------
7. Input-pair width
------------------------------------------------------------------

strongarm_sampler is the four-stack StrongARM of "Exploring Speed Maximization of
Frequency-to-Digital Conversion for Ultra-Low-Voltage VCO-Based ADCs", Section III.A, drawn as
the complement of its Fig. 5(a). The clock device is the sampler's pMOS MCLK on clkg, a pMOS input
pair sits in series between vlat and the latch pMOS, and reset nMOS clear san, sap and the two
stack nodes (tl, tr) while clkg is high. Its latch nodes therefore start low like those of
phase_sampler, so the same clock inverter, buffers and NOR SR latch follow it. Its latch, clock
and reset devices have the sizes of phase_sampler. It is a comparison design and is never signed
off.

python -m kauprim.width_study takes each sampler's netlist as xschem writes it and changes only
MINP and MINN. The three designs of the sweep are listed below. Each pair is at the kit's minimum
length for its polarity, as the source sweeps minimum-length devices, and every other device is
that of the present schematic.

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
python -m kauprim.width_study --jobs 4 (54 points, 86 s). make plots draws the figure from the
table into doc/width_study.png, which is not committed.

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
     - 15.3 ns at 4 um, 22.6 ns at 8 um, no decision from 16 um
   * - modified_pmos
     - 200
     - listed miss
     - 12.2 ns at 4 um and 12.8 ns at 16 um, a rise of 5 %
   * - modified_nmos
     - 10
     - listed miss
     - falls to 28.9 ns at 16 um, then rises to 42.2 ns at 128 um
   * - modified_nmos
     - 200
     - listed miss
     - falls to 14.3 ns at 16 um, then rises to 20.6 ns at 128 um
   * - strongarm
     - 10
     - passes
     - falls from 36.8 ns at 0.5 um to 17.6 ns at 16 um
   * - strongarm
     - 200
     - listed miss
     - falls from 19.9 ns to 14.0 ns at 8 um, and 14.1 ns at 16 um

The pMOS pair beside the latch pMOS reproduces the source's trend at 10 mV. Beyond 4 um it holds
both latch nodes up against the 1 um latch nMOS, so the split stalls under VDD/2 from 8 um and the
outputs no longer flip from 16 um. At 200 mV the same pair levels off, because about 9.5 ns of its
12.2 ns is the clock inverter, the buffers and the SR latch. Its latch time alone has its minimum
of 2.67 ns at 8 um and grows to 3.16 ns at 32 um.

At vcm = 0.3 V a 1 um nMOS input device carries 37 times less than the latch nMOS (attempts
table), so the pair approaches the latch's current only near 16 um. The minimum moves out to
16 um at both amplitudes, and the decision time rises only beyond the source's range. The StrongARM falls as in the source at 10 mV, and levels off at 200 mV from
4 um, with the 16 um point 0.1 ns slower than the 8 um one. In the extended widths it also turns.
Its decision time is shortest at 16 um for 10 mV and at 8 um for 200 mV, and reaches 23.7 ns and
19.9 ns at 128 um. A single check with MCLK widened from 4 to 32 um cut the latch time at 128 um
from 10.4 to 7.2 ns at 10 mV and from 6.43 to 5.38 ns at 200 mV, so MCLK's current is part of the
cause.

The comparison of the source holds between the structures. At 1 um and 10 mV the modified sampler
with the pMOS pair decides in 17.2 ns against 28.8 ns for the StrongARM, and the StrongARM needs
16 um to reach 17.6 ns.

One point decides wrongly. The modified sampler with a 0.5 um nMOS pair resolves a 200 mV input
the wrong way. The reset feedthrough drives both latch nodes about 29 mV below VSS, where the
input device with the higher gate conducts more in reverse (review R3), and in the run san, the
node of that device, starts the rise 3 mV ahead of sap. test_no_point_decides_wrongly lists it as
a miss. No point of the pMOS pair, whose sources sit on vlat, decides wrongly.

The sweep's decision time at 1 um is compared with kauprim.sizing for both pairs and both
amplitudes by test_model_decision_within_factor_of_two, in the width model table below. The model
gives 0.67 to 1.06 times the sweep. The first comparison gave 0.50 for the pMOS pair at 200 mV,
because the model took every logic stage at full drive from the start of its input edge. The
model now adds half of each input transition (Section 1), which brought the clock inverter from
0.49 ns to 1.49 ns against 1.64 ns in the sweep. test_latch_time_against_core_bench compares the
sweep's latch time with the core bench of Section 3 at one point. With the nMOS pair at 1 um and
10 mV the sweep gives 30.9 ns and the core bench, which drives clkg directly, 28.7 ns.

.. include:: width_tables.rst

------------------------------------------------------------------
8. Tables
------------------------------------------------------------------

The tables below are written by python -m kauprim.study, which runs the model and the core
bench. test_committed_model_tables_are_current, test_committed_model_columns_are_current and
test_second_source_within_factor_of_two in tests/test_sizing.py compare them with the model on
every test run.

.. include:: sizing_tables.rst
