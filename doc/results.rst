=======
Results
=======

------------------------------------------------------------------
1. Benches
------------------------------------------------------------------

signoff runs four benches of benches/ on the extracted netlist of phase_sampler at the 11
corners of the specification, and on 40 mismatch samples at tt for the offset rows. Each bench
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

------------------------------------------------------------------
2. Figures of the first layout
------------------------------------------------------------------

The tables below come from one run of .ci/run on a fresh clone of commit 8eb75ae, pinned to two
cores with taskset -c 0,1, whose signoff run signoff/phase_sampler.toml took 22.2 minutes. The
figures were taken from its values file by python -m kauprim.results, and a run of the same
benches and layout on 8 cores gave the same values file. The layout is the first layout, with the
nMOS input pair and the reset and wiring that the design review found failing (F1 to F3), so the
decision and offset rows fail at every corner, as that review predicted. Only kickback meets its
limit at every corner.

.. include:: results_tables.rst

The supply current has no figure at any corner, because the outputs miss 15 (fs_hot), 19
(ff_cold) or all 20 of the toggles of the power bench's window. The mean current drawn while
they are stuck, which the bench prints as i_untoggled_ua, is 0.058 uA at fs_cold to 2.17 uA at
fs_hot, and 0.478 uA at tt.

The offset rows count 29 of the 40 samples at the +600 mV range end: 17 samples find no trip
on either ramp, and 12 find one on a single ramp or two trips more than a coarse step apart.
The other 11 samples trip between 479 and 587 mV from zero. 13 samples show extra turns (12 with
two and one with one). On the schematic at tt 27 C without mismatch the same bench gives 0 mV
with 0.59 mV of hysteresis and four extra turns, because the decision inverts near plus and
minus 300 mV, and the decide bench counts 6 errors at 250, 300 and 400 mV in both signs
(signoff sim --schematic at tt).

------------------------------------------------------------------
3. Second calculations
------------------------------------------------------------------

Each bench was compared once with a calculation of its own, in tests/test_benches.py, on the
schematic or on a stand-in with a known answer at tt 27 C. The results below were printed by
``pytest -s tests/test_benches.py`` on the benches of this change.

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
     - -10.06 and +10.06 mV
   * - decide
     - crossings of the buffer and output waveforms written by the same run, in numpy, cycle
       by cycle
     - the time and verdict of each of the 50 cycles
     - the 44 decided cycles within 0.1 ns, 6 errors in the same cycles
   * - decide
     - 22 fF more on Q and QB, first 28 cycles, on the schematic
     - 47.6 ns, 0 errors (review B1)
     - 47.55 ns, 0 errors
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
4. Faults
------------------------------------------------------------------

The half_width_input patch draws and netlists MINP at half the width of MINN, and is entered
twice, against offset_sigma and against decision_errors. The clock_device_shrunk patch shrinks
MCLK from 4/0.5 um to 0.84/0.75 um, the first size tried on the schematic whose ss_hot decision
misses the half period (0.84/0.5 um still decides in 41.2 ns, against 38.2 ns for 4/0.5 um).
All three rows already fail on the clean extracted layout, so signoff reports that these faults
can catch nothing, and they stay pending until the rows pass.
