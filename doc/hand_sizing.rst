Hand sizing of bbamp
====================

The first sizing of ``bbamp`` (``design/bbamp_hand.toml``, until commit 33572ba ``design/bbamp.toml``) was made by hand before the optimiser existed. It is now the optimiser's start design. We chose the currents first, then the lengths for output conductance, and last the compensation for phase margin at the corners and the four crossings. The figures below are at the typical corner (tt, 1.2 V, 27 C, IBIAS = 1 uA) unless noted.

Operating point figures come from ``contra-mode op --corner tt``, bench figures from ``contra-mode bench dc loop cm``, both on the schematic. Everything else is a hand calculation from those figures, written out beside it. The runs made when this note was written (commit a061cbd) were not kept. We repeated them, and the resistor trials of the next section, at commit fcc29ff on ``tests/cases/bbamp_hand.spice``:

- H8: ``contra-mode op --corner tt``.
- H9: ``contra-mode bench dc loop cm`` at the seven corners.
- H10: ``contra-mode bench loop`` at the seven corners on three copies of the hand sizing with the nulling resistor at 20 um, 30 um and 40 um, each built by ``contra-mode build --sizing COPY --netlist FILE --no-layout``.

H8 and H9 give every figure of this note that comes from those two commands on the hand sizing, to the digits shown.

Currents
--------

The bias diode, the tail and the sink use one unit device of 4 um / 8 um, so the tail is four units and the sink twelve. The mirror devices are 10 um / 1 um and the second-stage device is six of them side by side.

.. list-table::
   :header-rows: 1

   * - branch
     - intended
     - simulated (``contra-mode op --corner tt``)
   * - bias diode
     - 1.0 uA
     - 1.000 uA
   * - tail
     - 4 x 1.0 = 4.0 uA
     - 4.064 uA
   * - second stage
     - 12 x 1.0 = 12.0 uA
     - 13.114 uA
   * - supply, IBIAS included
     - 17.0 uA
     - 18.178 uA (``dc`` bench, ``idd``)

The sink carries 9 % more than its ratio because its drain sits at 0.6 V while the bias diode sits at 0.286 V, and the NMOS output conductance is large (gm/gds of 43 to 61 at these lengths). The tail's drain is close to the diode's, so it stays within 2 %.

Balance
-------

The second-stage device is sized for the same current density as the mirror, so it needs the same source-gate voltage and the first-stage output sits at the mirror node's voltage. The sink's 13.114 uA against the 6 x 2.032 = 12.19 uA that M6 carries at the mirror's density asks M6 for ln(13.114 / 12.19) / (gm/Id) = 0.073 / 19.4 = 3.8 mV more source-gate voltage, so the first-stage output sits about 3.8 mV below the mirror node. The ``dc`` bench prints balance_mv = -2.78 mV at tt, -3.39 mV at slow and -2.03 mV at fast. The rest is the pair's own drain-voltage difference, which the hand figure leaves out.

Gain and poles
--------------

.. list-table::
   :header-rows: 1

   * - quantity
     - calculation
     - value
     - bench
   * - first-stage gain
     - gm2 / (gds2 + gds4) = 37.78 uS / (0.7456 + 0.2238) uS
     - 39.0 (31.8 dB)
     -
   * - second-stage gain
     - gm6 / (gds6 + gds7) = 255.06 uS / (0.9398 + 3.0651) uS
     - 63.7 (36.1 dB)
     -
   * - DC gain
     - product of the two
     - 67.9 dB
     - 67.86 dB (``loop``)
   * - Miller capacitor
     - 26 um x 26 um x 1.5 fF/um2, plus 104 um x 0.04 fF/um of edge
     - 1.018 pF
     -
   * - unity-gain frequency
     - gm1 / (2 pi Cc)
     - 5.91 MHz
     - 6.07 MHz (``loop``)
   * - dominant pole
     - unity-gain frequency / DC gain
     - 2.38 kHz
     -
   * - nulling resistor
     - 260 ohm/sq x 30 um / 0.506 um (the kit widens rppd by 6 nm)
     - 15.4 kOhm
     -
   * - second pole
     - gm6 Cc / (2 pi (C1 CL + Cc (C1 + CL))), C1 = Cgg of M6 = 0.330 pF, CL = 1 pF
     - 24.6 MHz
     -
   * - zero
     - 1 / (2 pi Cc (Rz - 1/gm6)), 1/gm6 = 3.92 kOhm
     - 13.6 MHz, left half plane
     -
   * - pole of Rz and C1
     - 1 / (2 pi Rz C1)
     - 31.3 MHz
     -
   * - mirror pole
     - gm3 / (2 pi (Cgg3 + Cgg4)) = 40.02 uS / 108.6 fF
     - 58.6 MHz, with its zero at twice that
     -
   * - phase margin
     - 90 - atan(6.07/24.6) - atan(6.07/31.3) + atan(6.07/13.6) - atan(6.07/58.6) + atan(6.07/117.3) degrees
     - 86.2 deg
     - 77.2 deg (``loop``)

The phase margin by hand is 9 degrees above the bench. The second pole, the zero and the pole of Rz and C1 lie within a factor of 2.3 of each other, where the separate-pole estimate no longer holds, and the pair's drain capacitance on the first-stage output is left out. We sized Rz on the bench, not by this estimate. A resistor of 20 um gave 65.3 degrees at fast, 30 um gives 71.9 degrees, and 40 um moves the zero far below the second pole and drops to 19.6 degrees at ff with wcs passives (ff_wcs). These were loop bench runs made while sizing, before commit a061cbd, at the three corners and the four crossings, and their trial sizing files were not kept. Run H10 gives the same three figures.

Common-mode rejection
---------------------

The closed form d = -go (gdi + gdl) / (2 gmi gml) of the balanced first stage gives, with go = 1.3127 uS (tail), gdi = 0.7432 uS, gdl = 0.2254 uS, gmi = 37.77 uS and gml = 40.02 uS, d = -4.21e-4. The amplifier's Acm/Adm with vd = INP - INN is -d, so +4.21e-4 when balanced. The ``cm`` bench prints cmrr_inv = +3.01e-4 at tt with the first stage 2.78 mV out of balance, which at about 0.04 per volt of imbalance accounts for the rest.

The lengths were chosen for this figure. The NMOS devices of this kit keep a gm/gds of only 40 to 60 even at 8 um, so the tail's go and the pair's gdi cannot be made small. The PMOS mirror was widened to 10 um / 1 um instead, which puts it in weak inversion (gm/Id of 19.7) and gives 2.3 times the gml of a 2 um / 2 um mirror (17.6 uS). Earlier trials on the same benches, with the pair at 4 um / 4 um, the tail at 4 um / 10 um and the mirror at 2 um / 2 um, gave cmrr_inv of 1.14e-3 at slow. That was a cm bench run made while sizing, before commit a061cbd. The trial file was not kept and its other devices are not recorded, so the run was not repeated.

With 40 mismatch samples at each corner (``signoff sim signoff/bbamp.toml cm --schematic``) the largest \|mean\| + 3 sigma was 4.28e-4, at slow, a process CMRR of 67.4 dB on the schematic. That run was made when this note was written (commit a061cbd) and was not kept. The extracted figures are in the next section. Mismatch draws follow the extracted device order, so the schematic and layout figures come from different draws.

Sign-off
--------

The figures below come from ``signoff run signoff/bbamp.toml`` at commit e1f55bc, on the layout of 66.09 um x 49.32 um, extracted with wire resistance and capacitance (``parasitics = "rc"``, 198.4 fF and 179 resistors of wiring). Every binding row without corners of its own ran at seven corners: the three locked ones and four crossings (``ss_bcs``, ``ff_wcs``, ``ss_cold``, ``ff_hot_low``, defined in ``signoff/bbamp.toml``). The Monte Carlo rows ran at the corners that the specification names. The verdict was SIGNOFF PASS. ``signoff run signoff/bbamp.toml -v`` at commit 1eb0580, after changes to the corner reader, its tests and this note, gave the same binding figures.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - least figure
     - at
   * - supply current
     - at most 40 uA
     - 21.81 uA
     - ff_hot_low
   * - DC gain
     - at least 60 dB
     - 65.40 dB
     - ff_hot_low
   * - unity-gain bandwidth
     - at least 2 MHz
     - 3.69 MHz
     - slow
   * - phase margin
     - at least 60 deg
     - 67.87 deg
     - ss_bcs
   * - process CMRR, \|mean\| + 3 sigma of Acm/Adm, 40 samples
     - within +/-1e-3
     - 4.35e-4 (67.2 dB)
     - slow
   * - area
     - at most 6000 um2
     - 3259.6 um2
     - bounding box
   * - 3-sigma offset (stretch)
     - within +/-5 mV
     - -4.35 mV
     - tt
   * - first-stage balance (goal)
     - within +/-5 mV
     - -4.57 mV
     - ss_cold

The mean -/+ 3 sigma of Acm/Adm spans 2.36e-4 to 3.40e-4 at tt, 2.45e-4 to 4.35e-4 at slow and 2.02e-4 to 2.97e-4 at fast. With capacitance alone (the run of the first layout) the least phase margin at the three locked corners was 71.4 degrees at fast, and the process CMRR 4.46e-4 at slow.

The balance has the least margin of all. It reads -4.31 mV at ss_cold on the schematic (``contra-mode bench dc --corner ss_cold``) and -4.57 mV after extraction. The wire resistance that this extraction adds moves it by 0.27 mV to 0.39 mV at the locked corners (at tt, -2.78 mV with capacitance alone in the run of the first layout, -3.11 mV now). Which wires carry that drop was not traced.

The compensation is steep at ff_wcs. A copy of this design with the nulling resistor lengthened from 30 um to 34 um keeps 70.9 degrees or more at the three locked corners but falls to 59.8 degrees at ff_wcs, and 38 um gives 28.4 degrees there (``signoff run signoff/bbamp.toml --only spec`` on each copy). The copies were scratch copies of the working tree that became commit e1f55bc, and they were not kept. A longer or wcs resistor puts the left-half-plane zero lower, and the unity-gain crossing at ff_wcs moves from 11.5 MHz to 17.8 MHz between 30 um and 34 um. The optimiser must therefore keep the crossings among its constraints.
