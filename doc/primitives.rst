==========
Primitives
==========

------------------------------------------------------------------
1. Finger rows
------------------------------------------------------------------

Every matched primitive of kauprim.layout.primitives is drawn as rows of gate fingers on one
diffusion. A unit is two fingers around the drain of one device, with source columns on both
sides, so neighbouring units of either device share their source columns. All gate contact heads
sit above the diffusion, so the source and drain columns leave downward in met1. Each row has its
source and drain tracks on met2 below it and its gate tracks on met2 above it, and a net found in
more than one channel is joined by a met3 trunk right of the rows. Every net is labelled once,
on its trunk or on its track.

A row can also keep only the first few contacts of each column, at its foot. The sampler's rows
keep one, which shortens the li and met1 that run beside each gate (results, Section 3).

Each row ends in a dummy finger at both ends, in the same diffusion and at the same pitch. Its gate
is on the off rail (VSS for nfet_01v8_lvt, VDD for pfet_01v8_lvt) and both of its columns are on
the row's source net, so the dummy is shorted. The spacings follow Magic's sky130 generators, and
the gate pitch is set by the contact column or by two poly heads side by side, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - L (um)
     - Gate pitch (um)
   * - 0.15
     - 0.54
   * - 0.35
     - 0.64
   * - 0.5
     - 0.79
   * - 1
     - 1.29

------------------------------------------------------------------
2. Primitives
------------------------------------------------------------------

The primitives and their arrangements are listed below. A and B are the two devices of a pair,
and each letter of a pattern is one unit.

.. list-table::
   :header-rows: 1
   :widths: 22 46 32

   * - Primitive
     - Arrangement
     - Fingers per device
   * - interdigitated_pair
     - one row, units alternating with the second half mirrored (ABABBABA for 8 fingers)
     - a multiple of 4
   * - common_centroid_pair, one row
     - ABBA, scaled (AABBBBAA for 8 fingers)
     - a multiple of 4
   * - common_centroid_pair, two rows
     - ABBA over BAAB, or AB over BA when each row holds one unit of each
     - a multiple of 4
   * - cross_coupled_quad
     - the two-row arrangement, each gate joined to the other device's drain
     - a multiple of 4
   * - mirror
     - reference units in the middle, the N times as many output units split around them
     - even, with the ratio N
   * - tap_row
     - straight p-tap or n-tap strip, licon at 0.34 um and mcon at 0.36 um
     - none
   * - ptap_ring, nwell_ring
     - closed tap ring on a centre line, contacted at the same pitches on every side and
       labelled with its net on the bottom side; the n-well covers the ring and its inside
     - none

Each primitive takes the device kind, W and L in um, the finger count, the net names and the kit,
and returns a cell and a record of what it placed. An argument that the kit or the arrangement
cannot take raises LayoutError with the argument's name: no fingers, a count that the pattern
cannot split, W or L under the kit minimum, a pMOS L under 0.35 um, a size off the 5 nm grid and
a kit other than sky130A (tested with the made-up name nokit).

------------------------------------------------------------------
3. Demo cells
------------------------------------------------------------------

make primitives runs python -m kauprim.layout.primitives, which writes each demo cell's GDS,
record and netlist into build/. Each matched demo sits in a guard ring of its kind, and the tracks
of the ring's net, such as the dummy gates, are joined to the ring on its left side. The netlists
hold the end dummies as one shorted device. The demo cells are listed in the library of
signoff/phase_sampler.toml, so signoff judges each one in drc and lvs. Their areas below are
from a signoff run on the build of this change, in which drc and lvs passed on every demo cell.

.. list-table::
   :header-rows: 1
   :widths: 32 48 20

   * - Demo cell
     - Contents
     - Area (um2)
   * - demo_interdigitated_pair
     - nfet 1/0.15 um, 8 fingers each, source tail, in a p-tap ring
     - 106.25
   * - demo_common_centroid_pair
     - nfet 1/0.5 um, 4 fingers each, in a p-tap ring
     - 91.585
   * - demo_common_centroid_quad
     - pfet 2/0.5 um, 8 fingers each in two rows, in an n-well ring
     - 270.76
   * - demo_cross_coupled_quad
     - pfet 0.42/1 um, 4 fingers each, nodes san and sap, source vlat, in an n-well ring
     - 195.23
   * - demo_mirror
     - nfet 1/0.5 um, 2 reference and 6 output fingers
     - 102.22
   * - demo_interdigitated_pair_p
     - pfet 0.42/0.35 um, 4 fingers each, in an n-well ring
     - 76.078
   * - demo_common_centroid_pair_wide
     - nfet 4/1 um, 8 fingers each, in a p-tap ring
     - 295.06
   * - demo_cross_coupled_quad_n
     - nfet 2/0.5 um, 8 fingers each in two rows, source VSS, in a p-tap ring
     - 227.74
   * - demo_mirror_p
     - pfet 1/0.35 um, 4 reference and 8 output fingers, in an n-well ring
     - 113.05
   * - demo_tap_row
     - a 1:1 nfet mirror tied by a p-tap row below it
     - 56.888
   * - demo_ptap_ring
     - a 1:1 nfet mirror in a p-tap ring
     - 76.368
   * - demo_nwell_ring
     - a 1:1 pfet mirror in an n-well ring
     - 78.514

tests/test_primitives.py reads every property from the written GDS, not from the record. The
nets of gates and diffusions come from the drawn metal, contacts and labels.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Test
     - Property
   * - test_pair_centroids_coincide
     - the area centroids of the A and B gates agree within 5 nm, for both pairs, the two-row
       pair and the quad
   * - test_dummies_end_every_row
     - the first and last gate of each row are on the off rail and shorted, the gate pitch and
       size are the same along the row, and the row is one diffusion
   * - test_pairs_have_equal_finger_counts
     - A and B have the same number of gates
   * - test_cross_coupled_gates_sit_on_the_other_drain
     - each device's gate net is the other device's drain net
   * - test_mirror_ratio_of_unit_counts
     - the gates on the output drain number N times those on the reference drain (6 to 2 and
       8 to 4)
   * - test_tap_row_contacts_at_the_kit_pitch
     - licon at 0.34 um and mcon at 0.36 um along the whole strip
   * - test_ring_is_closed_contacted_and_labelled
     - one tap shape with one hole, contacts of both cut layers on every side, the ring's net
       label, and the n-well over the whole n-tap ring
   * - test_bad_arguments_name_the_argument
     - each bad argument of Section 2 raises LayoutError with its name

------------------------------------------------------------------
4. Guard-ring check
------------------------------------------------------------------

kauprim.checks.guard_ring reads a cell's GDS, its netlist from signoff extract and the rings
listed for the cell in signoff/guard_rings.toml, each with its kind, net and the number of gate
areas it encloses. It fails when a listed ring is missing or open, when a side has no licon or no
mcon, when the ring's metal carries another net's label or its net is drawn in separate pieces,
when the net is not a port of the extracted cell, when a gate lies outside every ring of its kind,
and when an extracted nfet or pfet has its bulk on a net that no ring of its kind carries. An
input that is missing or cannot be read fails the check as well.

make guard-ring extracts phase_sampler and runs the check on its four rings, and make test runs
it before the tests. The fault guard_ring_removed leaves out the p-tap ring of the core nMOS. It
passes drc, lvs and pex, because the logic ring still ties the substrate, and the check fails it
with "ring core_n: no closed ptap ring". tests/test_guard_ring.py runs the check on the demo rings
with one side's contacts removed, the ring cut open, the ring removed, the ring labelled or listed
as another net, a bulk on another net, and missing or garbled inputs, each of which fails, and with
a single contact left on one side, which passes.
