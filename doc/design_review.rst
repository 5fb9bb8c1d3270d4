====================
Design review table
====================

------------------------------------------------------------------
1. Design under review
------------------------------------------------------------------

The phase sampler is the core of the architecture plan, Section 1.1, in its first cut. The input
pair is nMOS and sits beside the latch nMOS, as in the source. Two identical buffers of two
inverters take san and sap to a NOR SR latch, whose outputs are Q and QB. A clock inverter makes
clkg from CLK, and the reset devices are driven by clkg itself. The enable logic of the
architecture plan, Section 1.2, is not built, so the cell has no EN or VSTBY pin, no level
shifter, no sleep switch, no synchroniser and no ready flag.

The devices of the cell and their first-cut sizes are listed below.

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
device mirror-symmetric about a vertical axis. Each nMOS row sits in a p-tap ring and each pMOS
row in an n-well ring (tests/test_layout.py::test_rings_enclose_their_devices).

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

The whole sign-off run (``signoff run signoff/phase_sampler.toml``) gives the results below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Check
     - Status
     - Result
   * - drc
     - pass
     - no violation
   * - lvs
     - pass
     - 27 devices and 7 ports match
   * - pex
     - pass
     - 120.7 fF of wiring, no resistors
   * - faults
     - pass
     - q_shorted_to_qb and latch_drain_open both caught by lvs
   * - spec
     - open
     - every row fails because no bench exists, and every row is on the pending list
   * - area (stretch)
     - missed
     - 707.2 um2 of bounding box against the stretch row's 400 um2
   * - verdict
     - open
     - SIGNOFF OPEN

------------------------------------------------------------------
2. Findings of the first design review
------------------------------------------------------------------

The first design review of the plan raised twelve findings (R1 to R12), each shown with a
failing case in ngspice at the kit's corners. The figures quoted in the failing cases come from
those review runs. The table below gives, for each finding, its state in the present design and
the test or run that checks it. Where the test does not exist yet, the row of signoff/pending
that holds the item open is named.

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
       regenerates with a time constant near 70 ns whatever its width, so decision_time and
       decision_errors fail at the cold corners.
     - Not met. The first-cut sizes are not chosen for the cold decision. The sizing model and
       the recorded attempts of the architecture plan, Section 5, are not made, and the 50 ns
       limit stands.
     - No decide bench yet. Pending ``phase_sampler:spec:decision_time``,
       ``phase_sampler:spec:decision_errors``, ``kauprim:study:recorded_attempts`` and
       ``kauprim:sizing:latch_time_model``.
   * - R2
     - high
     - In precharge MCLK sits at VGS = 0. At fs 85 C a short MCLK leaks more than a 1 um reset
       can sink, so the latch holds its previous decision and the core draws current through
       precharge.
     - MCLK is drawn with L = 0.5 um and W = 4 um, widened to keep its on-resistance.
     - Schematic transient with alternating +10 and -10 mV at fs 85 C
       (tests/test_schematic.py::test_alternating_decisions[fs-85]). Every decision had the
       right sign, but the low latch node still stood at 0.23 V at the falling edge, because
       the off MPL or MPR leaks about 0.47 uA against MNL for the whole evaluation. The decide
       and power benches at fs_hot and ff_hot are pending
       (``phase_sampler:spec:decision_errors``, ``phase_sampler:spec:supply_current``).
   * - R3
     - high
     - A wide reset couples the falling clkg into san and sap and pulls them below VSS. The
       input pair then conducts in reverse, and small and medium inputs are decided with the
       wrong sign.
     - Partial. MRL and MRR are 1 um wide and driven by clkg itself. There are no dummies on the
       opposite phase and no equaliser, so the fix rests on the small reset width alone.
     - Constant-sign runs at 10 mV, 200 mV and rail to rail in both signs need the decide bench.
       Pending ``phase_sampler:spec:decision_errors``.
   * - R4
     - high
     - The NOR SR latch loads san and sap unequally according to the state it holds. At tt 27 C
       the sampler then repeats its previous decision for alternating small inputs.
     - Built. san and sap each drive an identical buffer of two inverters, and the buffers drive
       the SR latch. Both buffer outputs are low in precharge, so the SR latch holds.
     - Schematic transient with alternating +10 and -10 mV at tt 27 C
       (tests/test_schematic.py::test_alternating_decisions[tt-27]). hysteresis_mv needs the
       offset bench
       (``phase_sampler:spec:offset_sigma``).
   * - R5
     - high
     - With logic pMOS at L = 1 um one NOR2 stage at sf -40 C takes longer than the half period.
     - Built. Every pMOS on the decision path (buffers and SR latch) uses L = 0.35 um, and the
       layout generator rejects any pMOS length below 0.35 um.
     - tests/test_layout.py::test_pmos_length_limit and
       tests/test_layout.py::test_pmos_length_floor_in_floorplan. The decision at sf_cold and
       ss_cold is pending (``phase_sampler:spec:decision_time``).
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
       added (rule 4.5).
     - Pending ``kauprim:block:enable_standby_ready``, ``phase_sampler:spec:wake_cycles``,
       ``phase_sampler:spec:wake_errors`` and ``kauprim:fault:enh_stuck_low``.
   * - R8
     - high
     - 0.1 % more capacitance on san, or 10 aF more coupling from clkg to san, turns every
       -10 mV decision at tt 27 C. The planned symmetry check allowed 1 %.
     - Partial. Every device is placed mirror-symmetric about a vertical axis, with dummies at
       both ends of the core rows, and every wire outside the crossovers is a mirror image.
       CLK and clkg run on the axis or as a mirrored pair of trunks. The cross-coupled pairs
       (san and sap, Q and QB) are twisted in each channel they share: each net takes one
       track left of the axis and the other right of it, and they change over at the axis.
       The crossover itself cannot be a mirror image, so the two nets take turns at its met1
       side from one channel to the next. The extracted tolerance of 1 mV of input is not
       checked yet.
     - tests/test_layout.py::test_device_placements_mirror_symmetric,
       test_record_pairs_left_and_right, test_mirror_nets_take_mirrored_tracks and
       test_twisted_pairs_take_turns_at_the_crossover. The extracted check is pending
       (``kauprim:check:latch_node_symmetry``), and so is the decide bench on the extracted
       netlist (``phase_sampler:spec:decision_errors``).
   * - R9
     - high
     - The kit's mismatch puts the input-referred offset sigma of an nMOS input pair at mid-rail
       common mode far above 12 mV. A wider pair breaks kickback and supply current.
     - None yet. The first cut keeps the nMOS pair of the source. The polarity of the input pair
       is the first decision of the study (the architecture plan, Section 1.1) and is not
       made.
     - Pending ``phase_sampler:spec:offset_sigma``, ``phase_sampler:spec:offset_spread`` and
       ``kauprim:study:recorded_attempts``.
   * - R10
     - medium
     - A ramp of plus and minus 150 mV misses many trip points when sigma is near 100 mV, so the
       run ends with no figure. Slow ramps use most of the CI hour.
     - Not built. The offset bench (the architecture plan, Section 7, and rule 4.7) is not
       written, and the run time of one sample is not measured.
     - Pending ``phase_sampler:spec:offset_sigma`` and ``phase_sampler:spec:offset_spread``.
   * - R11
     - medium
     - signoff counts a fault only when it turns a passing item into a failing one. Faults aimed
       at rows that already fail in the clean design can never be caught.
     - The two planted layout faults target lvs, which passes on the clean design. The
       half-width input and shrunk clock device faults need project rows at the corners that
       pass, and these wait for the decide bench.
     - The faults check of the whole sign-off run reports q_shorted_to_qb and latch_drain_open
       caught by lvs. Pending ``kauprim:fault:half_width_input`` and
       ``kauprim:fault:clock_device_shrunk``.
   * - R12
     - medium
     - A pending row of phase_sampler:* covers every item for good, so a met row that regresses
       still gives SIGNOFF OPEN and a green CI.
     - Done. The project's pending list holds one row per failing specification row
       (``phase_sampler:spec:ROW``) in place of the wildcard. The locked list is narrowed by its
       owners.
     - The whole sign-off run lists exactly these rows as failing. The planted regression of a
       met row cannot be run yet, because no specification row has a bench.

------------------------------------------------------------------
3. Cases of the second review
------------------------------------------------------------------

The second review of the plan worked five further cases. Their status in the present design is
given below, and the rule that each case sets for a part not built yet is given in Section 4.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Status
     - Test or pending row
   * - 1
     - Inputs that reverse rail to rail while CLK is high overwrite the decision. The case was
       posed for a 4 um pMOS input pair.
     - Handled for the nMOS input pair that is built, and not built yet for a pMOS pair. In
       the schematic transient at tt 27 C the decision held in both signs when the inputs
       reversed 15 ns after the rising edge. The high latch node fell to 0.549 V at its lowest
       and the high output to 0.563 V. The output crossed VDD/2 13.2 ns after the edge, so the
       reversal came only 1.8 ns after the decision.
     - tests/test_schematic.py::test_decision_holds_through_input_reversal, at tt 27 C in both
       signs (inp_high and inn_high), reverses the inputs 15 ns after the rising edge. The decide
       bench case (rule 4.1) is pending (``phase_sampler:spec:decision_errors``).
   * - 2
     - CLK keeps running in standby, and the clock inverter alone exceeds the 5 nA limit.
       At 0.6 V and 10 MHz, 5 nA allows C = I / (V f) = 5 nA / (0.6 V x 10 MHz) = 0.83 fF of
       switched capacitance. One inverter output with the diffusion of the transmission gate is
       3 to 5 fF, which draws 18 to 30 nA (3 fF x 0.6 V x 10 MHz = 18 nA and
       5 fF x 0.6 V x 10 MHz = 30 nA).
     - Holds by the arithmetic. Not built yet (rules 4.2 and 4.3).
     - Pending ``kauprim:block:enable_standby_ready`` and
       ``phase_sampler:spec:standby_leakage``.
   * - 3
     - A mismatch sample that never trips reports 0 mV of offset, as the mean of the range ends
       of +600 mV and -600 mV.
     - Not built yet (rule 4.7).
     - Pending ``phase_sampler:spec:offset_sigma`` and ``phase_sampler:spec:offset_spread``.
   * - 4
     - VSTBY tied to VDD must work but is never simulated. A level shifter sized for
       VSTBY = 2 VDD may be too slow at VSTBY = VDD at ss -40 C and take the wake beyond two
       cycles.
     - Not built yet (rules 4.5 and 4.6).
     - Pending ``kauprim:block:enable_standby_ready`` and ``phase_sampler:spec:wake_cycles``.
   * - 5
     - The EN latch is transparent only while CLK is low. If CLK stops high before EN falls,
       the block never enters standby.
     - Not built yet (rules 4.4 and 4.8).
     - Pending ``kauprim:block:enable_standby_ready`` and
       ``phase_sampler:spec:standby_leakage``.

------------------------------------------------------------------
4. Rules for parts not built yet
------------------------------------------------------------------

The parts below are not built. When they are built they must follow these rules, which come from
the cases of Section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 20 52 22

   * - No.
     - Part
     - Rule
     - Case
   * - 4.1
     - decide bench
     - Cycles are run that reverse the inputs rail to rail after the decision while CLK is
       high, in both signs. Any change of Q or QB before the next rising edge of CLK counts as
       an error.
     - 1
   * - 4.2
     - clock gate
     - In standby no node may toggle with CLK. clkg is made by a NAND of CLK and the
       synchronised enable, or by an equivalent gate.
     - 2
   * - 4.3
     - EN latch
     - The EN latch is built from gates whose outputs do not toggle while EN is low.
     - 2
   * - 4.4
     - EN synchroniser
     - EN low clears the synchroniser at once, whatever the state of CLK. Only the rising edge
       of EN is synchronised.
     - 5
   * - 4.5
     - level shifter
     - The level shifter is sized to flip within the wake budget at every corner, both with
       VSTBY = 2 VDD and with VSTBY = VDD.
     - 4
   * - 4.6
     - project rows
     - decide and wake are run with VSTBY equal to VDD at every corner, with the same limits as
       the specification rows.
     - 4
   * - 4.7
     - offset bench
     - If either ramp of a sample has no trip, vos_mv is the positive range end for the whole
       sample, never a mean of two opposite ends, and the sample counts in unresolved.
     - 3
   * - 4.8
     - standby bench
     - A standby case is run with CLK stopped high before EN falls.
     - 5
