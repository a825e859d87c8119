Layout
======

``contra_mode/layout/bbamp.py`` draws ``bbamp`` from its sizing file with the kit's SG13_dev PCells, so the optimiser's sizing is laid out as it stands. Every transistor is cut into units, and the units of devices that must match are placed in one array. Each array row ends in a dummy of its neighbour's finger width and length. A dummy's gate, drain and source go to the rail of its well (VSS for NMOS, VDD for PMOS), so LVS drops it as a shorted device. A substrate ring of p+ taps on VSS surrounds the block, and the PMOS devices sit in one n-well inside a ring of n+ taps on VDD.

Floorplan
---------

The rows are stacked from the bottom: the bias array (tail XM5, sink XM7 and diode XM8), the PMOS row in its n-well, and the input pair. Two rows share a tap rail between them, and an odd lowest bias row takes the substrate ring for its rail. The well between the bias rows and the pair keeps the links of OUT, stage1 and mirror short, since each of them joins the PMOS row to one neighbour only.

Each row carries its own Metal4 tracks over its devices, spread evenly from its lower to its upper edge, so no height is spent on channels and neighbouring tracks keep as far apart as the row allows. A net's tracks in different rows are joined by Metal3 links at the left, ordered (OUT, INN, IBIAS, INP, mirror, tail, stage1) so that neighbouring links share little height. In a bias row every gate is on IBIAS, so a Metal1 bus along the gate bars joins them and only the first goes up to the IBIAS track.

The nulling resistor hangs in a column right of the pair, above the well, from the upper pair row's stage1 track. The MIM capacitor lies over the device rows (MIM is drawn between Metal5 and TopMetal1, above every device layer, and no rule of the kit's deck keeps it off active). Its Metal5 bottom plate is OUT, fed by Via4 in the plate's margin from every OUT track that crosses it. Its top plate is strapped on TopMetal1 to the resistor's comp end, with TM1.b's 1.64 um kept between the comp end's TopMetal1 and the plate. The plate is placed, on a grid of 13 by 13 places inside the box that the rows set, where it covers the least Metal4 and Metal3 of nets other than OUT, weighted 3 to 1 after the kit's plate-to-Metal4 and plate-to-Metal3 capacitance per area (67 and 23 aF/um2).

The table gives the floorplan of run R7's sizing, the signed-off sizing until run CW2 of ``doc/optimiser.rst`` replaced it, from the bottom up, as the generator of commit d658019 draws it.

.. list-table::
   :header-rows: 1

   * - y (um)
     - row
     - units, left to right
   * - 0 to 1.0
     - substrate ring, bottom side
     -
   * - 1.45 to 3.62
     - bias array, lower row (tracks tail, OUT, IBIAS)
     - dummy, XM7, XM7, XM5, XM7, XM7, XM7, dummy
   * - 4.07 to 5.07
     - tap rail (VSS)
     -
   * - 5.52 to 7.69
     - bias array, upper row (tracks tail, OUT, IBIAS)
     - dummy, XM7, XM7, XM8, XM5, XM7, XM7, dummy
   * - 8.53 to 17.55
     - n-well ring around the PMOS row at 9.98 to 16.01 (tracks mirror, OUT, stage1)
     - dummy, XM3, XM4, XM4, XM3, dummy, XM6 (19 fingers in one row)
   * - 18.39 to 23.21
     - input pair, lower row (tracks mirror, INN, tail, INP, stage1)
     - dummy, XM2, XM1, XM1, XM2, dummy
   * - 23.66 to 24.66
     - tap rail (VSS)
     -
   * - 25.11 to 29.93
     - input pair, upper row (tracks as the lower row)
     - dummy, XM1, XM2, XM2, XM1, dummy
   * - 30.80 to 31.80
     - substrate ring, top side
     -

The rows start at x = 5.29 um, right of the seven links. The bias rows reach 47.49 um, the n-well ring 47.24 um and the pair 33.01 um. The resistor's five bars of 9.36 um stand at x = 34.31 um to 40.09 um and y = 20.15 um to 29.51 um. The MIM (13.2 um across, 22.6 um up) lies at x = 24.48 um to 37.68 um and y = 2.57 um to 25.17 um, over the right part of both bias rows and of the second stage, and over the right end of the lower pair row.

- The input pair is common-centroid over two rows, ABBA above BAAB. Each device has four units, so the sizing's two fingers of 7.32 um become four fingers of 3.66 um. Where the finger count is not a multiple of four, the fingers are split further (one finger into four, three into twelve), each rounded to the grid. A split that moves the total width by more than 0.5 % is refused before drawing, because LVS allows 1 %. A unit of several fingers may be drawn in up to four PCell rows, and every unit of the pair is drawn alike, so the centroids of XM1 and XM2 still coincide to the nanometre (``tests/test_layout.py``, one to three rows).
- The mirror pair XM3 and XM4 is interdigitated as ABBA in the PMOS row, and the second stage stands beside it in the same well.
- The tail, sink and diode share one array of single-finger units. The diode takes the slot nearest the array's centre, the tail's units are mirrored through the centre, and the sink fills the rest.

Plans
-----

The generator tries the second stage in one to eight PCell rows, the bias array in one to twelve rows (counts that would leave a row empty are skipped), each pair unit in one to four PCell rows, both turns of the capacitor, and the capacitor over the rows or right of every row. It keeps the plan of least bounding box, and of equal boxes the one whose plate covers the least wiring of other nets. The box of a plan is worked out without drawing it, from the footprints of the kit's PCells (``contra_mode/layout/footprint.py``, described with the optimiser that holds the box in ``doc/optimiser.rst``). Each plan's rows are placed and a box that it cannot undercut is worked out (the widest row with the links and the ring, the height of the rows with the ring). The plans are then framed in the order of that box, with the resistor, the capacitor, the rails and the rings placed, until no plan left can beat the least box framed. Only the plans of the least box are drawn, and of those the one whose plate covers the least other wiring is written. The drawing refuses a layout whose box differs from its frame's. A test frames every plan of run R7's sizing and checks that none comes out under its bound and that the pruned search finds the same least box. Another builds every plan of the committed, the hand and the design review's 450.8 um2 sizing with ``contra-mode build --plan`` and holds each GDS's box to its frame's to the nanometre. A build of the committed sizing took 0.94 s of wall time on one core when the plans were drawn in the order of their bound (``time python -m contra_mode.layout.bbamp design/bbamp.toml GDS`` at commit d658019, run B1), and 0.50 s now that only the two tied plans are drawn (run B3).

``contra-mode build --plans`` (or ``python -m contra_mode.layout.bbamp SIZING GDS --plans``) prints every plan's box, and ``--plan 1,2,1,turned,over`` draws one plan: the second stage's PCell rows, the bias array's rows, the PCell rows of a pair unit, the capacitor's turn and its place.

Size
----

The signed-off sizing is now run CW2's (``doc/optimiser.rst``): 456.7 um2 of active area in plan 1,1,1,flat,over, 79.84 um x 20.98 um = 1675.0 um2 (``make build`` at the commit that adopted it). The figures below are those of run R7's sizing. Its bounding box is 49.58 um x 31.86 um, 1579.6 um2 (run N1), against the specification's 6000 um2 and the stretch row's 4000 um2. The common-centroid layout before it was 68.62 um x 41.72 um, 2862.8 um2 (run L1), and the first layout, without rings and dummies, 1520.8 um2 (run L0). The box is 3.13 times the sizing's active area of 505.1 um2, against 5.67 times for L1.

``make check-layout`` prints the box of each built layout. The table gives them for the generator of commit d658019 and, beside them, for the generator before it at commit 5771dca (read back from the GDS that a CI run of a fresh clone built, and for the hand sizing from ``python -m contra_mode.layout.bbamp`` in that clone).

.. list-table::
   :header-rows: 1

   * - sizing
     - box
     - before
   * - run R7's sizing, ``design/bbamp.toml`` until run CW2
     - 49.58 um x 31.86 um = 1579.6 um2
     - 68.62 um x 41.72 um = 2862.8 um2
   * - ``design/bbamp_worstcase.toml`` (the baseline)
     - 52.64 um x 28.46 um = 1498.1 um2
     - 80.52 um x 36.28 um = 2921.3 um2
   * - ``design/bbamp_hand.toml`` (the hand sizing)
     - 89.71 um x 44.10 um = 3956.2 um2
     - 151.28 um x 48.20 um = 7291.7 um2

Tries
-----

Each try below was built for run R7's sizing and put through ``signoff run --only drc,lvs,pex``, and its wiring was read as ``make wiring`` reads it (the total capacitance from each net to every other). Runs F1 to F7 were made on the working tree between commit 5771dca and commit d658019 and were not kept. Each lever was kept from its try on, except where the table says otherwise. Runs T2 to T6 are plans of the generator of commit d658019, drawn with ``--plan`` into ``build/tries`` and judged through scratch configurations there.

.. list-table::
   :header-rows: 1

   * - run
     - lever
     - plan
     - box (um2)
     - stage1 (fF)
     - mirror (fF)
     - OUT (fF)
   * - L1
     - the common-centroid layout before: Metal2 tracks in channels between the rows, capacitor and resistor in a column right of the OUT trunk
     - second stage in one row, bias in two
     - 2862.8
     - 50.96
     - 36.14
     - 35.56
   * - F1
     - Metal4 tracks over the rows at the least pitch, no channels, well on top, bias array in any number of rows, MIM over the rows
     - 1, 3, flat, over
     - 1660.6
     - 35.31
     - 23.61
     - 56.50
   * - F2
     - tracks spread over the height of their row
     - 1, 3, turned, over
     - 1660.6
     - 34.95
     - 24.30
     - 41.63
   * - F2
     - the same with the capacitor beside the NMOS tiers, the resistor folded between them (not over the rows)
     - 1, 3, turned, beside
     - 1972.4
     - 33.19
     - 24.01
     - 36.84
   * - F3
     - links ordered so that neighbours share little height
     - 1, 3, turned, over
     - 1660.6
     - 33.72
     - 23.26
     - 39.92
   * - F3
     - the same, capacitor beside the NMOS tiers
     - 1, 3, turned, beside
     - 1972.4
     - 31.96
     - 22.97
     - 35.13
   * - F4
     - second stage first in the PMOS row, nearest the links (not kept: the mirror track grew more than OUT's shrank)
     - 1, 3, turned, over
     - 1660.6
     - 34.11
     - 25.57
     - 39.69
   * - F5
     - a Metal1 bus on the bias gates in place of the IBIAS track
     - 1, 3, turned, over
     - 1660.6
     - 33.72
     - 22.41
     - 38.55
   * - F6
     - the well between the bias rows and the pair
     - 1, 3, turned, over
     - 1674.3
     - 33.77
     - 21.71
     - 33.54
   * - F7
     - the resistor right of the pair only; a rail's end that reached into the substrate ring failed DRC and was mended (the ring now takes in every rail's end and every bias row)
     - 1, 2, flat, over
     - 1579.6
     - 34.05
     - 22.69
     - 36.27
   * - T2
     - the plate placed off other nets' wiring; the committed plan
     - 1, 2, 1, turned, over
     - 1579.6
     - 33.96
     - 22.08
     - 34.33
   * - T3
     - the same box, the capacitor not turned
     - 1, 2, 1, flat, over
     - 1579.6
     - 34.47
     - 23.54
     - 36.67
   * - T4
     - three bias rows
     - 1, 3, 1, turned, over
     - 1691.0
     - 33.71
     - 21.78
     - 34.34
   * - T5
     - the capacitor right of every row, not over them
     - 1, 2, 1, turned, beside
     - 2056.6
     - 32.94
     - 21.73
     - 31.43
   * - T6
     - the same, three bias rows
     - 1, 3, 1, flat, beside
     - 2537.5
     - 33.05
     - 21.71
     - 32.49

Every try passed DRC, LVS and the extraction, except F7 before its mend. Tracks over the rows at the least pitch saved 1200 um2 but put 21 fF more on OUT, most of it from the sidewall coupling of Metal4 tracks 0.28 um apart (the kit's Magic extraction rules give two Metal4 lines 49.5 aF um divided by their space plus 0.004 um, 174 aF/um at 0.28 um). Spreading the tracks over their rows took 15 fF of it back.

The capacitor over the rows saves 477 um2 against the same plan with the capacitor beside (T2 against T5) and costs OUT 2.9 fF. Where it lands matters more than whether it is over the rows: the flat capacitor of F7 and T3 covers more of the other nets' wiring (14.9 um2 against 8.3 um2 by the generator's measure) and costs OUT 2.3 fF more than the turned one of T2. To see the whole share of the plate, F7's layout was extracted again by Magic with capacitance only and with the capacitor's Metal5, MIM, TopMetal1 and their vias deleted (run E1, the same extraction script as the sign-off's, run by hand and not kept). OUT fell from 36.27 fF to 23.78 fF, stage1 from 34.05 fF to 32.76 fF and mirror from 22.69 fF to 21.74 fF. Of the 12.5 fF on OUT, 3.4 fF went to VSS, 2.0 fF to VDD, 1.8 fF each to tail and IBIAS, 1.5 fF to comp, 1.2 fF to stage1 and 0.9 fF to mirror.

In the ring check the MIM merges with the transistors under it into one device area, so the substrate ring of T2 holds 29 device areas against L1's 38, all inside the ring (below). The least distance from a device to the substrate ring is now a bias row's, 1.030 um.

Ring check
----------

``make check-layout`` runs ``contra_mode/layout/rules.py`` on the three built layouts. The substrate ring must be closed, on VSS, and hold every device (transistor, capacitor and resistor body) in its hole. The n-well ring must be closed, on VDD, and hold every PMOS transistor. A ring's net is the set of labels that its taps reach through contacts, vias and metal. Where the taps do not close, the check closes them morphologically by the least size that makes a ring, and reports each patch that joins the ring's inside to its outside as a gap, with its size and place. Taps that touch at a corner only count as apart. A closing cannot fill a missing corner, so a ring open at a corner fails as no ring, without the size and place of its gap. Layer numbers are read from the kit's layer table at run time.

On commit d658019:

.. list-table::
   :header-rows: 1

   * - layout
     - ring
     - gaps
     - net
     - device areas inside
     - least distance from a device
   * - bbamp
     - substrate
     - none
     - VSS
     - 29 of 29
     - 1.030 um (the lower bias row)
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
     - 1.030 um
   * - baseline
     - n-well
     - none
     - VDD
     - 7 of 7
     - 0.995 um
   * - hand sizing (``design/bbamp_hand.toml``)
     - substrate
     - none
     - VSS
     - 34 of 34
     - 1.030 um
   * - hand sizing
     - n-well
     - none
     - VDD
     - 7 of 7
     - 0.995 um

The planted fault ``guard_ring`` deletes the substrate ring from the generator in a copy, and ``signoff run`` expects ``make check-layout`` to fail on it. The drawn cases of ``tests/test_rules.py`` cover a gap of one tap, a gap of 0.1 um, a gap at a corner, a ring on VDD, a ring that reaches no label, a device outside the ring, two unequal gaps in both orders, an empty GDS and a GDS without pSD. The least distance and the printed box are compared with hand calculations on the clean case.

Other sizings
-------------

``make probe-layout`` draws twelve sizings around the committed one as the optimiser's first generation draws them (``search.initial``, seed 5), builds each, and puts it through ``signoff run --only drc,lvs`` and the ring check (``scripts/layout_probe.py``). On commit d658019 (run P1) all twelve passed all three. The boxes ran from 1295.2 um2 to 4101.8 um2, none over the specification's 6000 um2, where the same probe of the generator before (also seed 5 around R7's sizing, made on the working tree of commit 4c68f22 and not kept) had two over it (6407 um2 and 6361 um2). The box was 1.24 to 7.22 times the active area. The worst, 7.22, is a draw of 470.9 um2 whose bias array has 28 units of 0.51 um by 8.75 um, each unit 10.5 um by 1.7 um for 4.5 um2 of gate.

A sizing at the optimiser's greatest pair and sink counts (R7's sizing with 16 pair fingers and 32 sink fingers, the second stage grown to 68 fingers with the sink, 1223.0 um2 of active area) draws 72.07 um x 52.26 um = 3766.4 um2 (run U1).

After extraction
----------------

``signoff run signoff/bbamp.toml`` passes whole on the new layout (run N1), with all nine planted faults caught. Each figure is the least over the corners that its row runs at, on the extracted netlist, with 40 Monte Carlo samples.

.. list-table::
   :header-rows: 1

   * - figure
     - first layout (L0)
     - the layout before (L1)
     - this layout (N1)
   * - box
     - 1520.8 um2
     - 2862.8 um2
     - 1579.6 um2
   * - wiring capacitance, all nets
     - 86.3 fF
     - 180.9 fF
     - 140.4 fF
   * - stage1, mirror, OUT
     - 22.63, 6.64, 21.32 fF
     - 50.96, 36.14, 35.56 fF
     - 33.96, 22.08, 34.33 fF
   * - phase margin
     - 68.09 deg at ss_bcs
     - 64.42 deg at ss_bcs
     - 65.85 deg at ss_bcs
   * - unity-gain bandwidth
     - 5.557 MHz at slow
     - 5.327 MHz at slow
     - 5.461 MHz at slow
   * - DC gain
     - 64.13 dB at slow
     - 64.04 dB at slow
     - 64.04 dB at slow
   * - process CMRR, \|mean\| + 3 sigma of Acm/Adm
     - 7.567e-4 (62.42 dB) at slow
     - 7.022e-4 (63.07 dB) at slow
     - 7.199e-4 (62.85 dB) at slow
   * - 3-sigma offset
     - 4.60 mV at tt
     - 2.84 mV at tt
     - 4.01 mV at tt
   * - supply current
     - 15.36 uA at ff_hot_low
     - 15.39 uA at ff_hot_low
     - 15.39 uA at ff_hot_low

Every wired net is below L1's, and ``design/wiring.toml`` now holds N1's values (``make wiring`` after N1), so the optimiser's next runs see them. The phase margin at ss_bcs rose by 1.4 degrees over L1. The faults ``miller_cap`` and ``tail_length`` were caught at 48.53 degrees at fast and at 1.342e-3 (57.45 dB) at slow.

Forty samples are too few to compare layouts, so N1's extracted netlist was run again with 200 samples (``make mc SAMPLES=200 NETLIST=...``, seeds 1 to 200, the tool's figures from ``cells/bbamp.spice``, run N2), beside L1's (run L3).

.. list-table::
   :header-rows: 1

   * - corner
     - process CMRR, L1's layout (L3)
     - process CMRR, this layout (N2)
     - 3-sigma offset, L1's layout (L3)
     - 3-sigma offset, this layout (N2)
   * - tt
     - 65.68 dB
     - 65.69 dB
     - 4.71 mV
     - 3.94 mV
   * - slow
     - 62.77 dB
     - 62.80 dB
     - 4.78 mV
     - 4.01 mV
   * - fast
     - 68.83 dB
     - 68.84 dB
     - 4.59 mV
     - 3.85 mV

The process CMRR agrees to 0.03 dB. The offsets differ by 16 %, about three times the scatter of a 200-sample 3-sigma figure, so both extracted netlists were run once more at tt with 400 samples under the same code (run N3): 4.08 mV for this layout against 4.35 mV for L1's, and 65.76 dB against 65.69 dB. The gate areas are the same in both, and the kit's mismatch models draw each device at random in the order of the extracted netlist, which the new layout changes, so the difference is read as scatter. The simulations have no gradient model, so the benefit of the common-centroid placement is argued, not simulated.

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
   * - L3
     - ``contra-mode mc --samples 200 --netlist`` L1's extracted netlist ``--schematic cells/bbamp.spice``
     - 4c68f22
   * - F1 to F7
     - the generator's state of the time, then ``signoff run signoff/bbamp.toml --only drc,lvs,pex`` and the wiring read from its netlist
     - working tree between 5771dca and d658019, not kept
   * - E1
     - F7's layout flattened, the capacitor's layers deleted, and Magic's extraction with capacitance only
     - working tree between 5771dca and d658019, not kept
   * - T2 to T6
     - ``python -m contra_mode.layout.bbamp design/bbamp.toml build/tries/NAME.gds --plan PLAN`` and ``signoff run build/tries/NAME.toml --only drc,lvs,pex``
     - d658019
   * - N1
     - ``signoff run signoff/bbamp.toml`` after ``make build``, then ``make wiring``
     - d658019
   * - N2
     - ``contra-mode mc --samples 200 --corner tt --corner slow --corner fast --netlist`` N1's extracted netlist ``--schematic cells/bbamp.spice``
     - d658019
   * - N3
     - ``contra-mode mc --samples 400 --corner tt`` on N1's and on L1's extracted netlists (L1's from a CI run of a fresh clone of 5771dca)
     - d658019
   * - P1
     - ``make probe-layout``
     - d658019
   * - U1
     - ``pytest -s tests/test_layout.py -k upper``, which prints the box
     - d658019
   * - B1
     - ``time python -m contra_mode.layout.bbamp design/bbamp.toml GDS``, twice, 0.94 s both times
     - d658019
   * - B2
     - ``python -m contra_mode.layout.bbamp build/probe/7/bbamp.toml GDS --plans``, draw 7's sizing from run P1
     - d658019
   * - B3
     - ``time python -m contra_mode.layout.bbamp design/bbamp.toml GDS``, twice, 0.50 s and 0.51 s
     - 7e0047b
   * - B4
     - ``contra-mode build --sizing tests/fixtures/sizing_review_450.toml``, the design review's 450.8 um2 design: 65.600 um x 42.740 um = 2803.7 um2; and ``--sizing design/bbamp_hand.toml``: 89.710 um x 44.100 um = 3956.2 um2
     - c3e9399

Not done:

- The simulations have no gradient model, so the benefit of the common-centroid placement is argued, not simulated.
- The baseline's and the hand sizing's layouts were checked for rings, DRC and LVS but not signed off.
- The least box is taken whatever its shape. Draw 7 of run P1 is 167.90 um x 23.36 um (3922.1 um2), where a plan of 86.64 um x 47.50 um (4115.4 um2) exists (``--plans`` on that draw's sizing file, run B2).
- The mirror's units stand in one PCell row each, side by side, so a mirror of many long fingers widens the PMOS row without a plan that folds it.
- The plate's place is chosen by the overlap of wiring, not by extraction. On T2 the plate still puts about 2.9 fF more on OUT than the capacitor beside the rows (T5).
