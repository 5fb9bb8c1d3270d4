====================
Design review table
====================

------------------------------------------------------------------
1. Design under review
------------------------------------------------------------------

The phase sampler is the first cut of the core described in kauprim architecture, Section 1.1.
The input pair is nMOS and sits beside the latch nMOS, as in the source. Two identical buffers of
two inverters take san and sap to a NOR SR latch, whose outputs are Q and QB. A clock inverter
makes clkg from CLK, and the reset devices are driven by clkg itself. The enable logic of kauprim
architecture, Section 1.2, is not built, so the cell has no EN or VSTBY pin, no level shifter, no
sleep switch, no synchroniser and no ready flag.

The devices of the cell and their first-cut sizes are listed below, with the first sign-off run
of the cell. The block has since been rebuilt on the window core of the sizing study, Section 6,
with the sizes of its Section 6.1 and the layout of the results page, Section 2. The state
columns of Sections 2 to 9 describe that block, simulated on netlists with junction areas.

.. list-table::
   :header-rows: 1
   :widths: 24 18 14 44

   * - Device
     - Kind
     - W/L (um)
     - Connection and drawing
   * - MCLK
     - pfet_01v8_lvt
     - 4 / 0.5
     - gate clkg, vlat to VDD, drawn as two mirrored 2 um halves
   * - MPL, MPR
     - pfet_01v8_lvt
     - 2 / 0.35
     - pMOS half of the latch, sources on vlat
   * - MNL, MNR
     - nfet_01v8_lvt
     - 1 / 0.15
     - nMOS half of the latch
   * - MINP, MINN
     - nfet_01v8_lvt
     - 1 / 0.15
     - input pair on san and sap, gates INP and INN
   * - MRL, MRR
     - nfet_01v8_lvt
     - 1 / 0.15
     - reset of san and sap, gate clkg
   * - buffers (xbufl, xbufr)
     - both
     - 1 / 0.15 and 0.42 / 0.35
     - two inverters on each of san and sap
   * - SR latch (xsr)
     - both
     - 1 / 0.15 and 1 / 0.35
     - NOR latch, Q and QB are its outputs
   * - clock inverter (MCKN, MCKP)
     - both
     - 2 / 0.15 and 2 / 0.35
     - CLK to clkg, each device drawn as two mirrored 1 um halves
   * - dummies (DNL, DNR, DPL, DPR)
     - both
     - 1 / 0.15 and 2 / 0.35
     - at both ends of the core rows, tied to their rail

Every pMOS uses L = 0.35 um except MCLK. The layout is generated with klayout.db and places every
device mirror-symmetric about a vertical axis. Each of the four device rows sits in its own tap
ring, a p-tap ring for the nMOS rows and an n-tap ring in the n-well for the pMOS rows
(tests/test_layout.py::test_rings_enclose_their_devices).

The top cell phase_sampler has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - sampling clock, rising edge samples
   * - INP, INN
     - input
     - phase inputs
   * - Q, QB
     - output
     - decision, Q high when INP is above INN
   * - VDD
     - supply
     - 0.6 V
   * - VSS
     - supply
     - ground and substrate

The whole sign-off run (``signoff run signoff/phase_sampler.toml``, or ``make signoff``, which
builds every netlist and layout first) gives the results below, one row for each check in its
report.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Check
     - Status
     - Result
   * - lock
     - pass
     - The locked files are unchanged, every row of signoff/pending is on the locked list, and
       the locked limits are included.
   * - drc
     - pass
     - No violation. Antenna rules are not run, and density rules are not run because the cell
       does not set density = true.
   * - lvs
     - pass
     - 27 devices and 7 ports match, and the port order is that of the configuration.
   * - pex
     - pass
     - 120.7 fF of wiring capacitance and no resistors. Wire resistance is not extracted,
       because signoff extracts it only where parasitics = "rc" and the configuration does not
       set it, so pex gives capacitance only.
   * - lef
     - n/a
     - Not run, because no block is handed over with a LEF. The LEF view is pending
       (``kauprim:views:lef``).
   * - spec
     - open
     - 1 of 10 items passed. The corners item passed with all 11 corners. The nine binding
       rows fail because no bench exists yet, and every one of them is on the pending list.
       Mismatch was not simulated.
   * - rebuilt
     - n/a
     - Not run, because no committed view is listed for rebuilding.
   * - goals
     - n/a
     - Not run, because no goal has a bound.
   * - faults
     - pass
     - q_shorted_to_qb and latch_drain_open are both caught by lvs.

The last line of the run is ``SIGNOFF OPEN phase_sampler (not signed off): 5 passed; open: spec;
not applicable: lef, rebuilt, goals``, so the block is not signed off. Of the stretch rows, area is
missed with 707.2 um2 of bounding box against the specification's 400 um2, and the other three are
not measured because the decide and standby benches do not exist.

------------------------------------------------------------------
2. Findings of the first design review
------------------------------------------------------------------

Design review of the phase sampler plan records twelve findings on the plan (R1 to R12), each
shown there with a failing case in ngspice at the kit's corners. The failing cases below and every
figure in them are that review's. The table gives, for each finding, its state in the present
design and the test, run or pending row that covers it. Where no test exists yet, the row of
signoff/pending that holds the item open is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - Id
     - Severity
     - Failing case
     - Fix in this design
     - Test, run or pending row
   * - R1
     - high
     - At -40 C the 0.6 V supply lies below the sum of the LVT thresholds. The latch then
       regenerates with a time constant of 70 to 77 ns whatever its width, so decision_time and
       decision_errors fail at the cold corners.
     - Not met. The first-cut sizes are not chosen for the cold decision. The sizing study,
       Section 4, finds the 10 mV decision out of reach at tt_cold, ss_cold and sf_cold for
       every recorded attempt, with a time constant of 77 ns at tt_cold for its recommended
       sizing. The specification's limit of 50 ns stands.
     - The decide bench on the extracted compact layout misses the 10 mV decision at tt_cold,
       ss_cold, sf_cold and fs_cold with 46 to 50 errors in 50 cycles (results, Section 2).
       Sizing study, Sections 4 and 5 (hand model and core transient). Pending ``phase_sampler:spec:decision_time`` and
       ``phase_sampler:spec:decision_errors``. The core attempts are recorded in the sizing
       study, Section 5.
   * - R2
     - high
     - In precharge MCLK sits at VGS = 0. At fs 85 C a short MCLK leaks more than a 1 um reset
       can sink, so the latch holds its previous decision and the core draws current through
       precharge.
     - MCLK is drawn with L = 0.5 um and W = 1.74 um, and the reset devices with L = 0.5 um.
     - The decide bench on the extracted compact layout decides every cycle at fs_hot and
       ff_hot (project row decision_errors_met). The power bench reads 1.96 uA at ff_hot and
       2.41 uA at fs_hot, over the 2 uA limit (``phase_sampler:spec:supply_current``).
   * - R3
     - high
     - A wide reset couples the falling clkg into san and sap and pulls them below VSS. The
       input pair then conducts in reverse, and small and medium inputs are decided with the
       wrong sign.
     - Met where the decision passes. The pMOS pair reaches san and sap only through the
       window switches, MRL and MRR are 1/0.5 um, and MEQ equalises dl and dr in precharge.
     - The decide bench's 200 mV, rail-to-rail and stepped cycles make no error at tt, tt_hot,
       ss_hot, ff_cold, ff_hot, sf_hot and fs_hot on the extracted compact layout, and the
       offset bench finds no extra turn on 40 samples at tt (results, Section 2). Pending
       ``phase_sampler:spec:decision_errors`` at the other four corners.
   * - R4
     - high
     - The NOR SR latch loads san and sap unequally according to the state it holds. At tt 27 C
       the sampler then repeats its previous decision for alternating small inputs.
     - Built. san and sap each drive an identical buffer of two inverters, and the buffers drive
       the SR latch. Both buffer outputs are low in precharge, so the SR latch holds.
     - Schematic transient with alternating +10 and -10 mV at tt 27 C
       (tests/test_schematic.py::test_alternating_decisions[tt-27]). The offset bench prints
       hysteresis_mv, 0.59 mV on the schematic at tt 27 C.
   * - R5
     - high
     - With logic pMOS at L = 1 um one NOR2 stage at sf -40 C takes longer than the half period.
     - Built. Every pMOS on the decision path (buffers and SR latch) uses L = 0.5 um, and the
       layout generator rejects any pMOS length below 0.35 um. These length checks do not show
       the timing of the failing case.
     - The lengths are checked by tests/test_layout.py::test_pmos_length_limit and by
       tests/test_layout.py::test_drawn_pmos_lengths, which reads the drawn pMOS gate lengths
       from the GDS. The timing is held by the pending row
       ``phase_sampler:spec:decision_time``, at sf_cold and ss_cold.
   * - R6
     - high
     - After EN rises the outputs show the decision stored before standby. A rise of EN while
       CLK is high gives a runt evaluation, and a wake bench with a constant input sees neither
       fault.
     - Not built. The cell has no EN pin, synchroniser or ready flag, and Q and QB come
       straight from the SR latch.
     - Pending ``kauprim:block:enable_standby_ready``, ``phase_sampler:spec:wake_cycles``,
       ``phase_sampler:spec:wake_errors`` and ``kauprim:fault:enh_stuck_low``.
   * - R7
     - medium
     - A DCVS level shifter with small nMOS leaves ENH unflipped for hundreds of ns at fs -40 C
       and fs 27 C, far beyond the wake budget.
     - Not built. The level shifter must be sized at every corner when the enable logic is
       added (rule 5.5).
     - Pending ``kauprim:block:enable_standby_ready``, ``phase_sampler:spec:wake_cycles``,
       ``phase_sampler:spec:wake_errors`` and ``kauprim:fault:enh_stuck_low``.
   * - R8
     - high
     - 0.1 % more capacitance on san, or 10 aF more coupling from clkg to san, turns every
       -10 mV decision at tt 27 C. The planned symmetry check allowed 1 %.
     - Partial. Every device is placed mirror-symmetric about a vertical axis, with dummies at
       both ends of the core rows. CLK runs on the axis and clkg as a mirrored pair of trunks,
       and every net takes the mirror image of its partner's tracks. Where san and sap, or Q
       and QB, overlap in a channel they are twisted. Each net then takes one track left of the
       axis and the other right of it, and the two change over at the axis. The crossover itself
       cannot be a mirror image, so the two nets take turns at its met1 side from one twisted
       channel to the next. The wiring tests read the generator's placement record, not the GDS
       (F6), and the extracted tolerance of 1 mV of input is not checked yet.
     - tests/test_layout.py::test_device_placements_mirror_symmetric,
       tests/test_layout.py::test_record_pairs_left_and_right,
       tests/test_layout.py::test_mirror_nets_take_mirrored_tracks and
       tests/test_layout.py::test_twisted_pairs_take_turns_at_the_crossover. The extracted
       check is pending (``kauprim:check:latch_node_symmetry``), and so is the decide bench on
       the extracted netlist (``phase_sampler:spec:decision_errors``).
   * - R9
     - high
     - The kit's mismatch puts the input-referred offset sigma of an nMOS input pair at mid-rail
       common mode far above the specification's 12 mV. A wider pair breaks kickback and supply
       current.
     - Met at tt. The block has the pMOS pair of 8/0.35 um of the sizing study, Section 6, on
       vlat, which reaches the latch nodes through the window switches.
     - The offset bench on the extracted compact layout gives a sigma of 10.39 mV and a spread
       of -31.72 to +30.63 mV over 40 samples at tt (results, Section 2), which sign-off now
       holds.
       Sizing study, Sections 3 to 6.
   * - R10
     - medium
     - A ramp of plus and minus 150 mV misses many trip points when sigma is near 100 mV, so the
       run ends with no figure. Slow ramps use most of the CI hour.
     - Built. The offset bench steps the whole differential range in sixths in each direction,
       then halves the bracket of the turn nearest zero down to 0.25 mV, with the sample's
       mismatch kept across alterparam and reset. A sample without a trip, or whose two trips
       lie more than a coarse step apart, prints the positive range end and counts in
       unresolved (results, Section 1).
     - tests/test_benches.py::test_offset_reads_a_series_source. Pending
       ``phase_sampler:spec:offset_sigma`` and ``phase_sampler:spec:offset_spread``.
   * - R11
     - medium
     - signoff counts a fault only when it turns a passing item into a failing one. Faults aimed
       at rows that already fail in the clean design can never be caught.
     - The decide bench prints a missed decision as t_decide_ns = tclk_ns and an error, never
       a void run. The half_width_input and clock_device_shrunk patches are written, but their
       rows fail on the clean extracted layout, so signoff reports that they can catch nothing.
     - The faults check reports q_shorted_to_qb, latch_drain_open and guard_ring_removed as
       caught. Pending ``phase_sampler:faults:half_width_input``,
       ``phase_sampler:faults:half_width_input_*`` and ``phase_sampler:faults:clock_device_shrunk``.
   * - R12
     - medium
     - A pending row of phase_sampler:* covers every item for good, so a met row that regresses
       still gives SIGNOFF OPEN and a green CI.
     - Closed for drc, lvs, pex and faults by the locked pending list. The project's pending list
       holds one row per failing specification row (``phase_sampler:spec:ROW``) in place of the
       wildcard, and signoff's lock check fails on any pending row that is not on the locked
       list. Every specification row fails today for want of a bench and stands on the locked
       list, so a regression of one of them can only be seen once its bench exists and its row
       leaves both lists.
     - ``signoff lock``, which the whole sign-off run includes as its lock check. With the row
       ``phase_sampler:lvs`` added to signoff/pending in a copy of the project, ``signoff lock``
       reported ``fail pending: 1 pending rows are not on the locked list: phase_sampler:lvs``
       and ended with LOCK FAIL. Rows for ``phase_sampler:drc``, ``phase_sampler:pex``,
       ``phase_sampler:faults`` and ``phase_sampler:*`` failed in the same way.

------------------------------------------------------------------
3. Findings of the review of the first layout
------------------------------------------------------------------

The first layout was measured with decide, power, offset and kickback benches on its extracted
netlist at all 11 corners, as recorded in Design review of the phase sampler plan, section Review
of the first layout. Its findings F1 to F8 are given below. The failing cases and every figure in
them are that review's, and the extracted netlist named in the state column is that of the
compact layout (results, Section 2).

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - Id
     - Severity
     - Failing case
     - State in this design
     - Test, run or pending row
   * - F1
     - high
     - The 10 mV decision fails at all 11 corners on the extracted netlist, while the schematic
       resolves it in 36 ns at tt 27 C. san and sap carry 13.8 fF of wiring each, and tau rises
       from 4.7 to about 17 ns.
     - Partly fixed. san and sap run on twisted local tracks over the core rows, with the
       buffers beside the core, and carry 6.89 and 6.86 fF of wiring. The terminals of the
       device cells alone carry 3.10 fF. The 10 mV decision passes at tt (44.6 ns), tt_hot,
       ss_hot, ff_hot and fs_hot on the extracted netlist.
     - kauprim.checks.symmetry holds the 3 fF limit, a listed miss in
       tests/test_symmetry.py (``kauprim:check:latch_node_symmetry``). Project rows
       decision_time_met and decision_errors_met, and pending
       ``phase_sampler:spec:decision_time`` and ``phase_sampler:spec:decision_errors``.
   * - F2
     - high
     - clkg (17 fF of wiring, 2 um driver) falls in 31 ns at tt -40 C and stops at 0.38 V and
       0.46 V at ss -40 C and fs -40 C, so evaluation never starts there.
     - Partly fixed. MCKN is 4/0.5 um, drawn as two 2 um halves, and clkg carries 15.4 fF of
       wiring on the compact layout. On the extracted netlist clkg reaches 60 mV of VSS 2.76 ns
       after CLK at tt 27 C and 1.86 ns at ff 85 C, and takes 3.56 ns at ss -40 C, 9.60 ns at
       fs -40 C and 3.42 ns at fs 85 C, where the kickback holds MCKN back (sizing study,
       Section 6.2).
     - tests/test_clkg_edge.py, at every corner where the block decides and at ss_cold and
       fs_cold, with ss_cold, fs_cold and fs_hot as listed misses. Pending
       ``phase_sampler:spec:decision_time`` and ``phase_sampler:spec:decision_errors`` at the
       cold corners.
   * - F3
     - high
     - The clkg edge drives the latch nodes to -42 mV at tt 27 C, and 200 mV decisions come out
       inverted at 9 of 11 corners (R3 on the extracted netlist).
     - Fixed where the decision passes. The reset and equaliser are those of R3, and no 200 mV
       or rail-to-rail decision is inverted at tt, tt_hot, ss_hot, ff_hot and fs_hot on the
       extracted netlist.
     - Project row decision_errors_met, and pending ``phase_sampler:spec:decision_errors`` at
       the other six corners.
   * - F4
     - high
     - The offset sigma is at least 156 mV over 40 samples, and 30 samples never trip within
       plus and minus 300 mV. Each input device carries 1 nA against 36 to 38 nA per latch half
       at tt 27 C.
     - Fixed at tt. The pMOS pair of R9 gives a sigma of 10.39 mV, a spread of -31.72 to
       +30.63 mV and no sample without a trip on the extracted netlist.
     - The offset rows, which sign-off now holds, and the fault half_width_input, which fails
       offset_spread (-79.23 mV).
   * - F5
     - medium
     - At fs 85 C both latch nodes rise to 0.55 V and both buffers fire. The outputs follow
       reversed inputs while CLK is high at ff and sf 85 C, and the supply current is 2.18 uA.
     - Partly fixed. The window switches cut the pair off the latch nodes once a buffer fires,
       and the reversal cycles pass at ff_hot, sf_hot and fs_hot on the extracted netlist. The
       supply is 2.41 uA at fs_hot.
     - Project row decision_errors_met. Pending ``phase_sampler:spec:decision_errors`` and
       ``phase_sampler:spec:supply_current``.
   * - F6
     - medium
     - The two crossovers of san/sap and Q/QB sit in different channels, leaving 3.3 aF to
       clkg, 8.3 aF to vlat and 130 to 150 aF to each rail between san and sap. The layout tests
       read the generator's own placement record, so added metal on one side passes.
     - Partly fixed. san and sap cross once in each core row, taking turns at the met1 side,
       and every balance comparison of the extracted check passes, the closest being 73.0 aF
       to VDD against 116.1 aF. The crossovers are not in one channel, and dl/dr and wl/wr
       cross once each.
     - tests/test_mirror.py (XOR of the GDS with its mirror image, leaving only the listed
       crossovers) and tests/test_symmetry.py. Pending ``kauprim:check:latch_node_symmetry``
       for the wiring limit.
   * - F7
     - medium
     - Removing one p-tap ring or all 108 of its contacts passes sign-off, because another ring
       still ties the substrate.
     - Fixed with the primitives. The sampler's rings are drawn by ptap_ring and nwell_ring, and
       kauprim.checks.guard_ring runs on the extracted sampler in make test. It fails a listed
       ring that is missing, open, without contacts on a side or on another net.
     - tests/test_guard_ring.py, and the fault guard_ring_removed in signoff's faults check,
       which the guard-ring check catches.
   * - F8
     - medium
     - Device cell names keep two decimals, so L = 0.355 um and L = 0.35 um share a name and one
       cell overwrites the other. The ngspice reader accepts nan and inf and keeps the last of
       two values for one name.
     - Fixed in this change. Device cells are named from their sizes in integer nanometres, and
       a size off the 5 nm grid is rejected before it is rounded. The ngspice reader rejects
       non-finite and repeated figures.
     - tests/test_layout.py::test_cell_names_keep_every_nanometre,
       tests/test_layout.py::test_equal_sizes_are_one_cell and
       tests/test_layout.py::test_size_off_grid_before_rounding for the names, and
       tests/test_spice.py::test_parse_rejects_figure and
       tests/test_spice.py::test_rejected_figure_fails for the reader.

------------------------------------------------------------------
4. Cases of the second review
------------------------------------------------------------------

The second review of the plan worked five further cases. Their severities use the scale of the
table of Section 2. Their status in the present design is given below, and the rule that each case
sets for a part not built yet is given in Section 5.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 29 28

   * - Case
     - Severity
     - Failing case
     - Status
     - Test or pending row
   * - 1
     - high
     - Inputs that reverse rail to rail while CLK is high overwrite the decision. The case was
       posed for a 4 um pMOS input pair.
     - Holds on the schematic at tt 27 C in both signs for the pMOS window core. The output
       crosses VDD/2 15.0 ns after the start of the rising CLK edge, just as the inputs reverse,
       and stays at or above 0.305 V. The high latch node stays above 0.598 V. On the extracted
       netlist the reversal cycles pass at tt, tt_hot, ss_hot, ff_hot and fs_hot.
     - ``pytest -s tests/test_schematic.py::test_decision_holds_through_input_reversal``, at
       tt 27 C in both signs (inp_high and inn_high), prints the figures of the status column.
       The decide bench runs four reversal cycles (rule 5.1), held by the project row
       decision_errors_met.
   * - 2
     - high
     - CLK keeps running in standby, and the clock inverter alone exceeds the specification's
       limit of 5 nA. At 0.6 V and 10 MHz that limit allows C = I / (V f) =
       5 nA / (0.6 V x 10 MHz) = 0.83 fF of switched capacitance, which is less than one inverter
       output with the diffusion of the transmission gate.
     - Not built yet (rules 5.2 and 5.3).
     - Pending ``kauprim:block:enable_standby_ready`` and
       ``phase_sampler:spec:standby_leakage``.
   * - 3
     - medium
     - A mismatch sample that never trips reports 0 mV of offset, as the mean of the range ends
       of +600 mV and -600 mV.
     - Built as rule 5.7 states. Every one of the 40 samples at tt on the extracted window
       layout trips.
     - The offset rows, which sign-off now holds.
   * - 4
     - medium
     - VSTBY tied to VDD must work but is never simulated. A level shifter sized for
       VSTBY = 2 VDD may be too slow at VSTBY = VDD at ss -40 C and take the wake beyond two
       cycles.
     - Not built yet (rules 5.5 and 5.6).
     - Pending ``kauprim:block:enable_standby_ready`` and ``phase_sampler:spec:wake_cycles``.
   * - 5
     - medium
     - The EN latch is transparent only while CLK is low. If CLK stops high before EN falls,
       the block never enters standby.
     - Not built yet (rules 5.4 and 5.8).
     - Pending ``kauprim:block:enable_standby_ready`` and
       ``phase_sampler:spec:standby_leakage``.

------------------------------------------------------------------
5. Rules from the cases
------------------------------------------------------------------

The parts below follow these rules, which come from the cases of Section 4. The decide bench
(5.1) and the offset bench (5.7) are built, and the other parts are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 20 52 22

   * - No.
     - Part
     - Rule
     - Case
   * - 5.1
     - decide bench
     - Cycles are run that reverse the inputs rail to rail after the decision while CLK is
       high, in both signs. Any change of Q or QB before the next rising edge of CLK counts as
       an error.
     - 1
   * - 5.2
     - clock gate
     - In standby no node may toggle with CLK. clkg is made by a NAND of CLK and the
       synchronised enable, or by an equivalent gate.
     - 2
   * - 5.3
     - EN latch
     - The EN latch is built from gates whose outputs do not toggle while EN is low.
     - 2
   * - 5.4
     - EN synchroniser
     - EN low clears the synchroniser at once, whatever the state of CLK. Only the rising edge
       of EN is synchronised.
     - 5
   * - 5.5
     - level shifter
     - The level shifter is sized to flip within the wake budget at every corner, both with
       VSTBY = 2 VDD and with VSTBY = VDD.
     - 4
   * - 5.6
     - project rows
     - decide and wake are run with VSTBY equal to VDD at every corner, with the same limits as
       the specification rows.
     - 4
   * - 5.7
     - offset bench
     - If either ramp of a sample has no trip, vos_mv is the positive range end for the whole
       sample, never a mean of two opposite ends, and the sample counts in unresolved.
     - 3
   * - 5.8
     - standby bench
     - A standby case is run with CLK stopped high before EN falls.
     - 5

------------------------------------------------------------------
6. Findings of the review of the benches and the sizing study
------------------------------------------------------------------

The benches, the sizing study and the own checks were run and tried with planted changes after
they landed, as recorded in Design review of the phase sampler plan, section Review of the
benches and the sizing study. Its findings B1 to B4, C1, C2 and S1 to S4 are given below. The
failing cases and their figures are that review's. The figures of the state column come from
the sign-off run of the extracted compact layout (results, Section 2), unless a row names the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - Id
     - Severity
     - Failing case
     - State in this design
     - Test, run or pending row
   * - B1
     - high
     - decide treats an output crossing after tclk - 3.1 ns (46.9 ns) as missed, so correct
       decisions at 47.6 to 49.6 ns with 22 to 26 fF more on Q and QB read 100 ns with 8
       errors, and correct decisions at 47.1 ns at tt_cold are errors.
     - Fixed in the decide bench. A decision counts until CLK falls through VDD/2, and the
       forced step that makes every crossing exist now comes 0.2 ns after that edge.
     - tests/test_benches.py::test_decision_just_before_the_falling_edge_counts (22 fF more,
       47.55 ns and no error) and ::test_decision_past_the_falling_edge_is_missed (28 fF more,
       100 ns with errors) on first_sampler, the first top level, and
       ::test_stand_in_decisions_within_half_a_period and
       ::test_stand_in_decision_past_the_falling_edge on a stand-in deciding 47.6, 49.5 and
       50.5 ns after the rising edge.
   * - B2
     - high
     - decide's reversal window opens at a fixed 0.75 tclk + 2 ns, so a correct rail-to-rail
       decision at 46.3 ns at tt_cold counts as an error.
     - Fixed in the decide bench. The window opens at the later of 2 ns after the reversal and
       0.2 ns after the cycle's own correct crossing. The reversal cycles 25 to 28 now pass at
       tt_cold on the schematic.
     - tests/test_benches.py::test_stand_in_decision_after_the_reversal_holds (a decision
       30 ns after the rising edge, 5 ns after the reversal) and
       ::test_stand_in_following_the_reversal_is_wrong (an output that follows the reversal
       counts four errors).
   * - B3
     - high
     - power never checks that the outputs toggle. Q is stuck at four cold corners on the
       schematic and at tt on the extracted layout while the row is met, and the stuck figure is
       half the toggling one at tt_cold.
     - Fixed in the power bench. It prints missing_toggles, the cycles of the window in which
       Q and QB were not complementary or did not both change, and prints i_supply_ua only when
       that count is zero. The extracted compact layout gives no supply figure at tt_cold,
       ss_cold and sf_cold, each with 20 missing toggles.
     - tests/test_benches.py::test_supply_current_needs_every_toggle (a stuck stand-in, and
       one that misses only the last toggle of the window). Pending
       ``phase_sampler:spec:supply_current``.
   * - B4
     - high
     - The schematic inverts decisions for 0.25 to 0.40 V at tt, and decide (10 mV, 200 mV, rail
       to rail) passes it.
     - Fixed in the benches and in the design. decide steps 10, 20, 50, 100, 150, 200, 250,
       300, 400 and 500 mV and rail to rail in both signs, each after a decision of the other
       sign. offset prints extra_turns, the turns beyond the trip of each ramp, which the
       project row offset_extra_turns holds at zero. The window core decides every amplitude
       on the schematic at tt, and the extracted block shows no extra turn on 40 samples.
     - tests/test_benches.py::test_schematic_decides_every_amplitude and
       ::test_offset_counts_turns_beyond_the_trip on stand-ins with inverted bands. The project
       row offset_extra_turns, binding since the window layout met it.
   * - C1
     - medium
     - The guard-ring check's command line is never run on a failing ring, contacts are tested
       on one side with both cuts together, and the split-net, port, unlabelled-ring and
       gate-count checks have no case.
     - Fixed. A ring list that gives gates = true is now refused, because it was read as one
       gate. The other parts of the check were correct and are now tested.
     - tests/test_guard_ring.py::test_command_line_fails_a_broken_ring,
       ::test_side_without_one_cut_fails (each side with licon or mcon removed alone),
       ::test_unlabelled_ring_fails, ::test_supply_in_two_pieces_fails,
       ::test_ring_net_not_a_port_fails, ::test_listed_gate_count_must_match and
       ::test_garbled_ring_list_fails.
   * - C2
     - medium
     - results.py takes a repeated row, a short row and a row with an extra field.
       width_study.read_points takes a sign of +7, a width of 0 or nan and a repeated row, and
       the committed width-model table is never compared.
     - Fixed. Each is refused with a message naming the line, a figure given twice at one
       corner is refused, and a place that is not a corner with conditions stays a statistic.
       The width points are checked on reading and in the trend, and the model table is
       compared with the model on every test run (the ratio column within 0.5 %, because the
       table holds the sweep's rounded times).
     - tests/test_results.py::test_refused_row_fails and
       ::test_statistic_at_a_corner_stays_a_statistic,
       tests/test_width_study.py::test_garbled_point_in_table_fails,
       ::test_garbled_trend_input_fails and ::test_committed_model_table_is_current, and
       tests/test_spice.py::test_killed_ngspice_fails and ::test_negative_figure_is_returned.
   * - S1
     - high
     - The recommended sizing decides within 50 ns without error at 4 of 11 corners, fails
       offset_spread at tt (-36.89 mV), draws 2.23 uA at fs_hot and kicks back 31.6 mV at
       ff_hot.
     - Built as the window core instead (sizing study, Section 6). The extracted block kicks
       back at most 19.5 mV (fs_hot) and decides at seven corners.
     - The core attempts are recorded in the sizing study, Section 5.2. Pending
       ``phase_sampler:spec:decision_time``. The kickback row gates every corner.
   * - S2
     - high
     - A rail-to-rail reversal while CLK is high flips Q wherever a strong input pair sits in
       parallel with the latch.
     - Fixed where the decision passes. The window switches cut the pair off the latch nodes,
       and the extracted block holds Q through the reversal cycles at ff_hot and fs_hot.
     - Pending ``phase_sampler:spec:decision_errors``.
   * - S3
     - medium
     - At fs_cold the 1/0.15 um reset nMOS leave sap near 0.45 V at the end of precharge, and
       the 2/0.15 um clock inverter takes 18.7 ns to bring clkg below 0.3 V.
     - Not fixed at fs_cold. The reset and clock-path nMOS are at L = 0.5 um, but the extracted
       block misses every decision at fs_cold, where clkg takes 10.12 ns to reach 60 mV of VSS.
     - tests/test_clkg_edge.py (fs_cold a listed miss). Pending
       ``phase_sampler:spec:decision_time`` and ``phase_sampler:spec:decision_errors``.
   * - S4
     - medium
     - Running make in a second clone re-points the machine's installed kauprim to that clone
       through an editable install.
     - Fixed. make installs the dependencies of pyproject.toml only, and every command runs
       from the checkout's own folder, so it imports its own tree.
     - tests/test_make.py.

------------------------------------------------------------------
7. Findings of the review of the plan after the sizing study
------------------------------------------------------------------

The plan after the sizing study was read and nine probes were run on the input-window core
before the window layout was drawn, as recorded in Design review of the phase sampler plan,
section Review of the plan after the sizing study. Its findings P1 to P5 are given below. The
failing cases and their figures are that review's.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - Id
     - Severity
     - Failing case
     - State in this design
     - Test, run or pending row
   * - P1
     - high
     - The window core of hazard H16 kicks back 45.5 mV at ff_hot and 52.8 mV at fs_hot rail to
       rail through 10 kOhm, because vlat steps up through the input device that is on. It
       kicks back 20.5 mV at fs_hot at 5 mV when the switches reconnect.
     - Met. The chosen core was judged for kickback at all 11 corners, with the rail-to-rail
       cycles of the kickback bench and the block's clock inverter (sizing study, Section 5.3).
       The extracted block meets the kickback row at every corner.
     - The kickback row, which the sign-off run holds at all 11 corners (results, Section 2).
   * - P2
     - high
     - A minimum inverter holding its output low against an off 0.42/0.35 um pMOS leaks 1.40 nA
       at tt. The four stages that idle low in standby then draw 5.6 nA against 5 nA, and each
       draws 310 nA of the 2 uA supply budget at fs_hot.
     - Partly met. Every logic pMOS of the block (clock inverter, switch-gate inverters,
       buffers and SR latch) is at L = 0.5 um, the SR latch's pMOS are stacked, and the power
       bench counts every stage of the extracted block. en_sync and the level shifter still
       have pMOS at L = 0.35 um (V1), and the block has no standby bench.
     - tests/test_schematic.py::test_netlist_devices_and_sizes for the lengths,
       tests/test_standby_cells.py::test_en_sync_standby_leakage and
       ::test_level_shifter_standby_leakage for each cell alone at tt 27 C, and the project row
       supply_current_met. Pending ``phase_sampler:spec:standby_leakage`` and
       ``phase_sampler:spec:supply_current``.
   * - P3
     - high
     - The window closes after the offset is set. A 10 mV shift of a latch pMOS is cancelled by
       9 to 10 mV of input with or without the window, so a window core with a strong latch
       keeps a sigma of 15.5 mV.
     - Met at tt. The chosen core was judged on its offset over 40 samples at tt together with
       its decision, and its weak 0.42/1 um latch pMOS add little to the mismatch of the pair
       (sizing study, Sections 5.3 and 6). The extracted block meets both offset rows at tt.
     - The offset rows and offset_extra_turns, which the sign-off run holds at tt (results,
       Section 2).
   * - P4
     - high
     - EN rising 5 ns before CLK passes the transparent latch, and the shifter takes 14 to
       26 ns, so clkg falls in the middle of the high half and gives a runt evaluation. The
       five phases of the planned wake bench need not catch it.
     - Not built. The block has no EN pin, settled check or ready flag, and no wake bench
       exists.
     - Pending ``kauprim:block:enable_standby_ready``, ``phase_sampler:spec:wake_cycles`` and
       ``phase_sampler:spec:wake_errors``.
   * - P5
     - medium
     - With VSTBY tied to VDD a DCVS shifter with a 0.42/4 um pMOS takes 201 ns at tt and never
       flips at ss_cold, and the nMOS of the transmission gate carries 32 to 215 times less
       current.
     - Partly met. The level shifter flips within 50 ns at both VSTBY levels at tt 27 C,
       ss -40 C and ff 85 C. The transmission gate is not built, and no clkg edge test runs
       with VSTBY at VDD.
     - tests/test_standby_cells.py::test_level_shifter_edges. Pending
       ``kauprim:block:enable_standby_ready``, whose reason requires decide and wake to pass
       with VSTBY at VDD.

------------------------------------------------------------------
8. Findings of the review of the window layout and standby cells
------------------------------------------------------------------

The extracted wiring of the window layout was scaled net by net and compared with the hand
model, the cold corners were probed with forward body bias and other means, the standby cells
were simulated against the plan, and the own checks were scored with single-line changes. These
runs are recorded in Design review of the phase sampler plan, section Review of the window layout
and the standby cells. Its findings X1 to X4, W1 to W5, K1, K2 and M1 are given below, with that
review's failing cases and figures.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - Id
     - Severity
     - Failing case
     - State in this design
     - Test, run or pending row
   * - X1
     - high
     - The extracted block misses ff_cold (12 errors) and sf_hot (10 errors), which the
       schematic meets. With every wiring capacitance scaled to 0.4 they decide in 43.8 and
       43.0 ns, and no single group of nets wins either corner back.
     - Partly met. The compact layout draws the core as finger rows of the primitives that
       share drains, and the extracted block decides ff_cold in 45.7 ns and sf_hot in
       49.6 ns. Every net stays over the plan's wiring budget, san at 7.21 fF against 2.8 fF
       (results, Section 3).
     - The decide bench on the extracted layout, with ff_cold and sf_hot held by the project
       rows decision_time_met and decision_errors_met. make wiring writes the report of each
       net, which tests/test_wiring.py compares with the committed table. Pending
       ``kauprim:check:latch_node_symmetry`` for the 3 fF limit on san and sap.
   * - X2
     - high
     - At fs_cold the winning latch node is still at 0.29 to 0.31 V at the end of precharge,
       because MRL discharges san together with vlat and dl through MPL and the closed switch.
       fs_cold makes 13 errors without wiring and 50 extracted, and a 2/0.5 um reset only
       brings this to 34 errors and slows tt.
     - Met on the junction schematic, open on the extracted layout. MEQS (1/0.5 um, san to
       sap on clkg), chosen from six recorded attempts (sizing study, Section 5.6), clears the
       winning node, vlat and its inner node in precharge, and the junction schematic decides
       fs_cold in 42.2 ns. It kicks back up to 1.7 mV more than the block without it at five
       corners where the figure stays under 7 mV. The extracted compact layout still makes 46
       errors at fs_cold. With every wiring capacitance removed it still makes 16, because
       clkg, driven by MCKN at 4/0.5 um for the kickback at fs_hot, is still 502 mV above VSS
       3 ns after CLK there (sizing study, Section 6.2).
     - tests/test_precharge.py, at fs -40 C on the block's junction schematic (san and sap
       within 60 mV of VSS and both buffer outputs below VDD/2 at the end of precharge after
       a rail-to-rail decision), which fails without MEQS. The decide bench at fs_cold on the
       extracted layout, pending in ``phase_sampler:spec:decision_time`` and
       ``phase_sampler:spec:decision_errors``.
   * - X3
     - high
     - The schematic netlists carry no junction capacitance. The block's schematic then
       decides tt in 24.4 ns against 29.5 ns with junctions, and fs_cold with 4 errors against
       13, and the core was chosen on these figures.
     - Fixed. Every schematic netlist is written in xschem's SPICE format, with
       the drain and source areas and perimeters of the kit's symbols, and make attempts adds
       the same areas to every attempt from W and nf.
     - tests/test_junctions.py, which checks ad, as, pd and ps of a single-finger and a
       multi-finger device against a calculation from W, nf and 0.29 um of diffusion. The
       reruns on junction netlists in the sizing study, Sections 5.2, 5.3 and 6.1.
   * - X4
     - high
     - The hand model describes the plain core and the logic of the first schematic. For the
       block it predicts 9.16 ns against 18.2 ns on the schematic, and with its defaults 0.28
       of the extracted latch time, so the factor-of-2 agreement fails.
     - Open. kauprim.sizing still describes the plain core with the first schematic's clock
       inverter and SR latch, and it is compared with ngspice on that core only (sizing study,
       Section 3).
     - tests/test_sizing.py::test_latch_time_within_factor_of_two, on the plain core. The row
       ``kauprim:proof:model_within_2x`` of the locked pending list stands for the model of
       the block.
   * - W1
     - high
     - The ungated clock inverter draws 17.1 nA at tt 27 C in standby with CLK running, over
       the 5 nA limit by itself.
     - Not built. The block has no EN pin, and CLK drives the clock inverter directly.
     - Pending ``kauprim:block:enable_standby_ready`` and
       ``phase_sampler:spec:standby_leakage``.
   * - W2
     - high
     - A ready flag armed from the buffer that fired releases QB while the SR latch still holds
       the old decision, for 2.1 ns at tt and 6.1 ns at fs_cold. A wake whose decision changes
       sign then gives a wrong-sign output.
     - Not built. The block has no ready flag, and Q and QB come straight from the SR latch.
     - Pending ``kauprim:block:enable_standby_ready`` and ``phase_sampler:spec:wake_errors``.
   * - W3
     - high
     - With CLK stopped high a transmission-gate pMOS at VGS = 0 with 2 VDD across it leaks
       2.40 nA/um at L = 0.35 um, while the budget leaves 3.45 nA for every part still to be
       drawn.
     - Not built. The block has no transmission gate or VSTBY pin.
     - Pending ``kauprim:block:enable_standby_ready`` and
       ``phase_sampler:spec:standby_leakage``.
   * - W4
     - high
     - The level shifter never flips at fs_cold with VSTBY at 2 VDD. Y is at 0.098 V after
       280 ns while 3.7 uA is drawn from VSTBY, and its test runs tt, ss and ff only.
     - Open. The pull-down nMOS MN1 and MN2 are still 4/0.5 um and driven from ideal sources
       in the test, which runs tt 27 C, ss -40 C and ff 85 C only.
     - tests/test_standby_cells.py::test_level_shifter_edges, at both VSTBY levels. Pending
       ``kauprim:block:enable_standby_ready`` and ``phase_sampler:spec:wake_cycles``.
   * - W5
     - medium
     - At sf_cold en_sync loaded by the shifter takes 90 ns to pass EN, and ENH settles 211 ns
       after CLK falls, so EN never passes in 10 cycles.
     - Open. en_sync drives 5 fF in its tests, at tt 27 C, ss -40 C and ff 85 C, and no VDD
       inverter pair sits between ENS and the shifter.
     - tests/test_standby_cells.py::test_en_sync_clear and ::test_en_sync_waits_for_clk_low.
       Pending ``kauprim:block:enable_standby_ready`` and ``phase_sampler:spec:wake_cycles``.
   * - K1
     - high
     - ss_cold and sf_cold make 18 and 22 errors even with every well forward biased by 0.6 V
       from ideal sources, and a 1.2 V clock or a lower common mode gains nothing.
     - Open. The three attempts that can stand as out-of-reach records are given in the
       sizing study, Section 5.4, but no record file is written yet, and no project row holds
       the decision at the nine other corners.
     - Pending ``phase_sampler:spec:decision_time`` and ``phase_sampler:spec:decision_errors``
       at ss_cold and sf_cold.
   * - K2
     - medium
     - tt_cold decides with every n-well forward biased by about 0.6 V (39.0 ns from ideal
       sources, 40.8 ns from a self-limiting bias), but left at 0.6 V such a bias draws 23 nA
       at tt 27 C and 2.1 uA at 85 C.
     - Open. The block has no well bias. The well-bias attempts of the sizing study, Section
       5.2, bias the wells by about 0.3 V and still make errors at tt_cold.
     - Pending ``phase_sampler:spec:decision_time`` and ``phase_sampler:spec:decision_errors``
       at tt_cold.
   * - M1
     - medium
     - The own checks caught 65 of 75 single-line changes. Among the survivors, the guard-ring
       check judges two rings of one kind and the gate count on the first ring drawn, the
       symmetry reader fails on a blank line and a subcircuit without ports, and a changed
       loop hangs a test instead of failing it.
     - Partly fixed. Every test runs under one time-out of pytest-timeout, set
       in pyproject.toml, so a hang fails the run. The surviving cases are not written as
       tests yet, because they are planned with the repair of the hand model.
     - The time-out in pyproject.toml. No test or pending row holds the surviving cases yet.

------------------------------------------------------------------
9. Findings of the review of the revised plan
------------------------------------------------------------------

The revised plan and the issues drawn from it were read, and four points were settled with short
runs, as recorded in Design review of the phase sampler plan, section Review of the revised plan
and its issues. Its findings V1 to V5 are given below, with that review's failing cases and
figures.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - Id
     - Severity
     - Failing case
     - State in this design
     - Test, run or pending row
   * - V1
     - high
     - The input pMOS of en_sync (12/0.35 and 2/0.35 um) are off while EN is high and leak
       1.21 uA at ff 85 C and 2.70 uA at fs 85 C, where the block already draws 1.85 uA at
       ff_hot. A self-limiting well bias drawing 2.02 uA at ff_hot was also taken as harmless.
     - Open. MPI and MPJ of en_sync are still 12/0.35 and 2/0.35 um. en_sync is not in the
       block, so the supply figures do not include it yet, and no well bias is built.
     - Pending ``kauprim:block:enable_standby_ready`` and
       ``phase_sampler:spec:supply_current``.
   * - V2
     - high
     - The junction schematic of the unchanged block kicks back 27.1 mV at fs_hot and 21.0 mV
       at ff_hot, so no attempt on that netlist can meet 20 mV there.
     - Followed. The precharge attempts are compared corner by corner with the
       unchanged block's junction schematic (sizing study, Section 5.6), and the 20 mV limit is
       judged on the extracted netlist only.
     - The kickback row, which the sign-off run holds on the extracted netlist at all 11
       corners.
   * - V3
     - high
     - A gated clock chain of NAND2, inverter and NAND2 reaches clkg 6.4 ns later than the
       present inverter at tt, and an AND of QL with ready adds 4.3 ns, each more than the
       5.4 ns margin at tt. The planned order of work also redrew the block four times before
       the compact layout gave margin back.
     - Not built. The clock path is one inverter and Q and QB come straight from the SR latch.
       The compact layout gives the margin back (9.4 ns at tt and 6.5 ns at ss_hot) and keeps
       places for the later cells beside the logic rows.
     - tests/test_clkg_edge.py, with its 3 ns limit from CLK to clkg. Pending
       ``kauprim:block:enable_standby_ready`` and ``phase_sampler:spec:decision_time``.
   * - V4
     - high
     - A well bias of about 4 MOhm into about 100 fF needs about ten cycles to return after
       standby. With the well at 1.2 V an 8/0.35 um pMOS carries 0.19 uA against 1.43 uA at
       VDD, so the first decisions after a wake are about seven times weaker.
     - Not built. The block has no well bias, and its n-wells are tied to VDD.
     - Pending ``phase_sampler:spec:wake_cycles``, ``phase_sampler:spec:wake_errors`` and
       ``phase_sampler:spec:decision_time`` at tt_cold.
   * - V5
     - high
     - The planned wake bench counted every output that is not complementary after EN as an
       error, while Q and QB are both low by design until ready, so wake_errors could never be
       0.
     - Not built. No wake bench exists.
     - Pending ``phase_sampler:spec:wake_errors``.

------------------------------------------------------------------
10. Findings after the compact layout
------------------------------------------------------------------

The findings below were raised on the extracted compact layout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - Id
     - Severity
     - Failing case
     - State in this design
     - Test, run or pending row
   * - T1
     - high
     - No 10 mV decision on ss and sf below 85 C, fs at 0 to 50 C, tt at 0 C.
     - Open. Forward well bias decides everywhere, but breaks kickback and supply when hot.
     - Pending ``phase_sampler:spec:decision_time_between``.
   * - T2
     - high
     - Offset sigma of 13.76 mV at ff_hot and 49.67 mV at fs_hot, as both buffers fire on the
       common-mode rise.
     - Open. NOR-gated switches stall the nodes, and a wider latch nMOS loses sf_hot.
     - Pending ``phase_sampler:spec:offset_sigma_corners``.
