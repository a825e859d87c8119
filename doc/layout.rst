Layout
======

``contra_mode/layout/bbamp.py`` draws ``bbamp`` from its sizing file with the kit's SG13_dev PCells, so the optimiser's sizing is laid out as it stands. Every transistor is cut into units of one PCell row each, and the units of devices that must match are placed in one array. Each array row ends in a dummy of its neighbour's finger width and length. A dummy's gate, drain and source go to the rail of its well (VSS for NMOS, VDD for PMOS), so LVS drops it as a shorted device. A substrate ring of p+ taps on VSS surrounds the block, and the PMOS devices sit in one n-well inside a ring of n+ taps on VDD.

Floorplan
---------

The table gives the floorplan of the signed-off sizing (``design/bbamp.toml``, run R7's) from the bottom up. The generator tries one to six rows for the second stage, one or two rows for the bias array and both turns of the capacitor, and keeps the smallest bounding box. For this sizing it kept the second stage in one row, the bias array in two rows and the capacitor turned. The positions are those that the generator of commit 4c68f22 draws.

.. list-table::
   :header-rows: 1

   * - y (um)
     - row
     - units, left to right
   * - 0 to 1.0
     - substrate ring, bottom side
     -
   * - 1.3 to 2.6
     - tracks of the lower bias row (OUT, IBIAS, tail)
     -
   * - 2.9 to 5.1
     - bias array, lower row
     - dummy, XM7, XM7, XM5, XM7, XM7, XM7, dummy
   * - 5.5 to 6.5
     - tap rail (VSS)
     -
   * - 7.0 to 9.2
     - bias array, upper row
     - dummy, XM7, XM7, XM8, XM5, XM7, XM7, dummy
   * - 9.5 to 13.4
     - tracks of the upper bias row and of the lower pair row
     -
   * - 13.7 to 18.5
     - input pair, lower row
     - dummy, XM2, XM1, XM1, XM2, dummy
   * - 19.0 to 20.0
     - tap rail (VSS)
     -
   * - 20.4 to 25.2
     - input pair, upper row
     - dummy, XM1, XM2, XM2, XM1, dummy
   * - 25.5 to 29.4
     - tracks of the upper pair row and of the PMOS row
     -
   * - 30.6 to 39.6
     - n-well ring around the PMOS row (y 32.0 to 38.1)
     - dummy, XM3, XM4, XM4, XM3, dummy, XM6 (19 fingers in one row)
   * - 40.7 to 41.7
     - substrate ring, top side
     -

The rows start at x = 4.8 um, right of six Metal3 links. The resistor (two bars of 23.4 um) and the capacitor (13.2 um x 22.6 um) stand right of the output trunk at x = 47.7 um.

- The input pair is common-centroid over two rows, ABBA above BAAB. Each device has four units, so the sizing's two fingers of 7.32 um become four fingers of 3.66 um. Where the finger count is not a multiple of four, the fingers are split further (one finger into four, three into twelve), each rounded to the grid. A split that moves the total width by more than 0.5 % is refused before drawing, because LVS allows 1 %. The centroids of XM1 and XM2 coincide to the nanometre (``tests/test_layout.py``).
- The mirror pair XM3 and XM4 is interdigitated as ABBA in the PMOS row, and the second stage stands beside it in the same well.
- The tail, sink and diode share one array of single-finger units. The diode takes the slot nearest the array's centre, the tail's two units are mirrored through the centre, and the sink fills the rest, so the tail and most of the sink share the diode's centroid.
- Each row has Metal2 tracks of its own beside it. The upper row of a tier is wired upwards and the lower row downwards, so no column from one row crosses another row. A net's tracks in different channels are joined by a Metal3 link at the left, and OUT's by the trunk at the right. A tap rail between the two rows of each NMOS tier keeps every NMOS active within about 5 um of a substrate tie.

The tap rails stop 0.3 um short of the ring, with pSD drawn across the gap (pSD.b) and Metal1 over it. A tap strip's PCell centres its contacts, so a strip's length is chosen to set its end contacts at least 200 nm in. At 70 nm in, a contact at a ring corner would break Cnt.b.

Size
----

The bounding box is 68.62 um x 41.72 um, 2862.8 um2 (run L1), against the specification's 6000 um2 and the stretch row's 4000 um2. The first layout (one block a transistor, three tap rails, no rings and no dummies) was 55.08 um x 27.61 um, 1520.8 um2 (run L0). The ten dummies, a PCell of its own for every unit, the two rings and the separate tracks of each row account for the difference. The gate area is the sizing's, 183 um2 of its 505 um2 of active area.

Ring check
----------

``make check-layout`` runs ``contra_mode/layout/rules.py`` on both built layouts. The substrate ring must be closed, on VSS, and hold every device (transistor, capacitor and resistor body) in its hole. The n-well ring must be closed, on VDD, and hold every PMOS transistor. A ring's net is the set of labels that its taps reach through contacts, vias and metal. Where the taps do not close, the check closes them morphologically by the least size that makes a ring, and reports each patch that joins the ring's inside to its outside as a gap, with its size and place. Taps that touch at a corner only count as apart. A closing cannot fill a missing corner, so a ring open at a corner fails as no ring, without the size and place of its gap. Layer numbers are read from the kit's layer table at run time.

On commit 4c68f22 (run L1):

.. list-table::
   :header-rows: 1

   * - layout
     - ring
     - gaps
     - net
     - devices inside
     - least distance from a device
   * - bbamp
     - substrate
     - none
     - VSS
     - 38 of 38
     - 1.290 um (the capacitor's MIM, right side)
   * - bbamp
     - n-well
     - none
     - VDD
     - 7 of 7
     - 0.995 um (the left PMOS dummy)
   * - baseline (``design/bbamp_worstcase.toml``)
     - substrate
     - none
     - VSS
     - 41 of 41
     - 1.200 um
   * - baseline
     - n-well
     - none
     - VDD
     - 7 of 7
     - 0.995 um

The planted fault ``guard_ring`` deletes the substrate ring from the generator in a copy, and ``signoff run`` expects ``make check-layout`` to fail on it. The drawn cases of ``tests/test_rules.py`` cover a gap of one tap, a gap of 0.1 um, a gap at a corner, a ring on VDD, a ring that reaches no label, a device outside the ring, two unequal gaps in both orders, an empty GDS and a GDS without pSD. The least distance is compared with a hand calculation on the clean case.

After extraction
----------------

``signoff run signoff/bbamp.toml`` passes whole on the new layout (run L1), with all nine planted faults caught. The first layout was signed off again for this comparison (run L0). Each figure is the least over the corners that its row runs at, on the extracted netlist, with 40 Monte Carlo samples.

.. list-table::
   :header-rows: 1

   * - figure
     - first layout (L0)
     - this layout (L1)
   * - wiring capacitance
     - 86.3 fF
     - 180.9 fF
   * - phase margin
     - 68.09 deg at ss_bcs
     - 64.42 deg at ss_bcs
   * - unity-gain bandwidth
     - 5.557 MHz at slow
     - 5.327 MHz at slow
   * - DC gain
     - 64.13 dB at slow
     - 64.04 dB at slow
   * - process CMRR, \|mean\| + 3 sigma of Acm/Adm
     - 7.567e-4 (62.42 dB) at slow
     - 7.022e-4 (63.07 dB) at slow
   * - 3-sigma offset
     - 4.60 mV at tt
     - 2.84 mV at tt
   * - supply current
     - 15.36 uA at ff_hot_low
     - 15.39 uA at ff_hot_low

The extraction of L1 puts 50.96 fF on stage1, 36.14 fF on mirror and 35.56 fF on OUT, against 22.63 fF, 6.64 fF and 21.32 fF on the first layout. The separate tracks of each row and the links cost most of it, and the phase margin at ss_bcs fell by 3.7 degrees. ``design/wiring.toml`` now holds the new values (``make wiring`` after L1), so the optimiser's later runs see them.

Forty samples are too few to compare the offsets, so both extracted netlists were run again with 200 samples (``make mc SAMPLES=200 NETLIST=...``, seeds 1 to 200, the tool's figures from ``cells/bbamp.spice``).

.. list-table::
   :header-rows: 1

   * - corner
     - process CMRR, first layout (L2)
     - process CMRR, this layout (L3)
     - 3-sigma offset, first layout (L2)
     - 3-sigma offset, this layout (L3)
   * - tt
     - 65.53 dB
     - 65.68 dB
     - 4.62 mV
     - 4.71 mV
   * - slow
     - 62.65 dB
     - 62.77 dB
     - 4.69 mV
     - 4.78 mV
   * - fast
     - 68.72 dB
     - 68.83 dB
     - 4.51 mV
     - 4.59 mV

The two layouts agree within the scatter of 200 samples (about 5 % on a 3-sigma figure). The kit's mismatch models draw each device at random, with no gradient across the die, and the gate areas are unchanged, so the common-centroid placement cannot show in them. What it buys is immunity to linear gradients of threshold and oxide across the pair and the mirrors, which these simulations do not model. The 2.84 mV of L1 against 4.71 mV of L3 at tt is the scatter of 40 samples, which renumbered devices draw afresh.

Runs
----

.. list-table::
   :header-rows: 1

   * - run
     - command
     - commit
   * - L0
     - ``make build`` and ``signoff run signoff/bbamp.toml`` in a fresh clone
     - f44a9e5, the first layout
   * - L1
     - ``bash .ci/run`` in a fresh clone, with an empty HOME (its ``make check-layout`` and ``signoff run``)
     - 4c68f22
   * - L2
     - ``contra-mode mc --samples 200 --netlist`` L0's extracted netlist ``--schematic cells/bbamp.spice``
     - the working tree that became 4c68f22 (its Monte Carlo code is f44a9e5's)
   * - L3
     - the same on L1's extracted netlist
     - 4c68f22

Not done:

- The simulations have no gradient model, so the benefit of the common-centroid placement is argued, not simulated.
- The baseline's layout was checked for rings, DRC and LVS but not signed off.
- The bias array has two rows at most, because each row is wired to its own side. A sizing with many long bias fingers therefore grows wide. In a probe of twelve sizings drawn around R7's by ``optimise.initial`` (seed 5, from the working tree of commit 4c68f22, not kept), every layout passed the kit's DRC deck, LVS and the ring check, and two came to 6407 um2 (23 sink fingers) and 6361 um2 (14 sink fingers and a pair of five fingers a device), over the specification's 6000 um2. The optimiser minimises active area and does not see the bounding box.
