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
2. Figures of the window layout
------------------------------------------------------------------

The tables below come from the sign-off run of .ci/run on a fresh clone of commit 7e41392, pinned
to 2 cores, taken from its values file by python -m kauprim.results. The block is the window core of the sizing study, Section 6, with the sizes of
its Section 6.1 and the equaliser MEQS of its Section 5.6. Its latch nodes carry 8.26 and
8.22 fF of wiring (kauprim.checks.symmetry on the netlist of signoff extract). The 10 mV decision
passes at tt, tt_hot, ss_hot, ff_hot and fs_hot, where the project rows decision_time_met and
decision_errors_met hold it, and the offset and kickback rows pass wherever the specification
holds them.

.. include:: results_tables.rst

The supply row has no column, because signoff writes no value for a row that has none at some
corner. The power bench gives 1.197 uA at tt, 1.455 uA at tt_hot, 1.240 uA at ss_hot,
1.083 uA at ff_cold, 1.944 uA at ff_hot and 1.202 uA at fs_cold, which supply_current_met
holds, and 2.397 uA at fs_hot, over the 2 uA limit (build/signoff/phase_sampler/spec/power/
CORNER/run.log of the same run). At tt_cold, ss_cold, sf_cold and sf_hot, Q and QB miss all
20 toggles while 0.028 uA (sf_cold) to 1.104 uA (sf_hot) is drawn. Every one of the 40 offset samples trips (unresolved = 0).

The offset rows pass with less margin than before the equaliser: 11.43 mV sigma against
8.063 mV, and a spread of -34.61 to +33.95 mV. The layout draws MEQS as two mirrored 0.5/0.5 um
halves, each with its own mismatch, while the junction schematic's single 1/0.5 um device gives
9.43 mV (sizing study, Section 6.1). A probe layout with 0.5/1 um halves gave 9.63 mV, but
decided in 47.97 ns at tt and 49.03 ns at ss_hot (signoff sim offset decide on its extraction,
not kept), so the shorter halves stay until the compact layout returns the decision margin.

The missed corners fail for two reasons. At the cold corners the latch regenerates too slowly
at 0.6 V (sizing study, Section 5.4). At ff_cold, sf_hot and fs_cold the junction schematic
decides (sizing study, Section 6.1), and the wiring of the decision path and the terminals of
the device cells take the margin: MEQS cleared the precharge at fs_cold, but the extracted
layout still makes 46 errors there, and its own terminals add about 1.4 fF to each latch node,
which costs 2.5 ns at tt and 2.7 ns at ss_hot against the window layout without it. The area
is 1171 um2 against the stretch row's 400 um2, because each device sits in one of four mirrored
rows, each in its own guard ring, with channels for its wiring.

The table below compares the window layout with and without MEQS and the first layout. The
first layout's figures came from a run of .ci/run on a fresh clone of commit 8eb75ae, and the
window layout's without MEQS from make signoff on commit e5adaaf.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Figure
     - First layout
     - Window layout
     - With MEQS
     - Limit
   * - decision_time, corners met
     - none (100 ns at all 11)
     - 5, from 20.3 ns (ff_hot) to 45.5 ns (ss_hot)
     - 5, from 21.2 ns (ff_hot) to 48.2 ns (ss_hot)
     - 50 ns
   * - decision_errors
     - 12 (ff_hot) to 50
     - 0 at 5 corners, 10 to 50 at 6
     - 0 at 5 corners, 12 to 50 at 6
     - 0
   * - offset_sigma at tt
     - 435.5 mV
     - 8.063 mV
     - 11.43 mV
     - 12 mV
   * - offset_spread at tt
     - -908.2 to +1705 mV
     - -22.58 to +25.80 mV
     - -34.61 to +33.95 mV
     - -36 to +36 mV
   * - offset_extra_turns at tt
     - 0 to 2
     - 0
     - 0
     - 0
   * - supply_current, corners met
     - none
     - 4, from 1.118 to 1.852 uA
     - 6, from 1.083 to 1.944 uA
     - 2 uA
   * - kickback, worst corner
     - 1.186 mV (ff_hot)
     - 17.09 mV (fs_hot)
     - 17.10 mV (fs_hot)
     - 20 mV
   * - area
     - 707.2 um2
     - 1157 um2
     - 1171 um2
     - 400 um2 (stretch)
   * - wiring on san and sap
     - 13.79 and 13.80 fF
     - 6.889 and 6.857 fF
     - 8.260 and 8.223 fF
     - 3 fF

------------------------------------------------------------------
3. Second calculations
------------------------------------------------------------------

Each bench was compared once with a calculation of its own, in tests/test_benches.py, on the
schematic or on a stand-in with a known answer at tt 27 C. The results below were printed by
``pytest -s tests/test_benches.py`` on the junction netlists of the block with MEQS.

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
     - all 50 cycles decided, within 0.1 ns (30.625 ns worst), and no error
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
4. Faults
------------------------------------------------------------------

The half_width_input patch draws and netlists MINP at half the width of MINN, and is entered
twice, against offset_spread and against decision_errors_met. A half-width input device is a
systematic offset, which the mean in offset_spread sees (-45.63 mV at tt) and the sigma in
offset_sigma does not (9.93 mV), so the offset entry names offset_spread. On the extracted
netlist it also makes 9 errors at fs_hot. The clock_device_shrunk patch shrinks MCLK from
2/0.5 um to 0.84/0.75 um, which makes 32 errors at ss_hot, against decision_time_met. The
figures are from signoff sim on copies with each patch applied to the window layout without
MEQS, and were not run again on the layout with it. signoff's faults check of the run of
Section 2 catches all six faults, the three layout faults included.
