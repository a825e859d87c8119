The tool's process CMRR against Monte Carlo
===========================================

The tool reports the process CMRR of a bbamp netlist as (3 sigma_x + |d|)^-1, the figure of "Analysis of Random Common-Mode Rejection Ratio in Op-Amps", Sec. IV, with both parts taken from the simulator rather than from the paper's closed forms.

- d is the Acm/Adm of the nominal ``cm`` bench at the corner (vd = INP - INN; the paper's d is its negative).
- sigma_x comes from a sensitivity run. Each of the eight transistors gets one ``cm`` run for each of its four mismatch parameters at +1 sigma: the threshold by a source in series with the gate, the mobility by ``alter`` of the PSP instance's factuo, and W and L on the instance line. sigma_x^2 is the sum of the squared changes of Acm/Adm. The sigmas are read from the kit's mismatch library at run time and scaled as the kit's mismatch models scale them (threshold and mobility by 1/sqrt(W L), W and L absolute).
- The Monte Carlo (``contra-mode mc``, ``make mc``) runs the ``cm`` and ``dc`` benches with the kit's mismatch models, sample k with ngspice seed k. It gives Acm/Adm and the offset of each sample.

All runs go through the runner on spicelib and batch ngspice, one thread and one run folder a run, spread over the machine's cores. A sensitivity run at one corner is 33 ngspice runs and takes about 1 s; 400 samples at three corners take 50 s on this machine's 8 cores.

The threshold source was checked against the kit's own parameter. Moving delvto of XM5 (NMOS) and of XM3 (PMOS) by 1 mV with ``alter`` changes Acm/Adm by the same amount as the series source, to 2 % (``tests/test_process.py``), so the sense of each term is the kit's sense.

Figures at the three corners of the specification
--------------------------------------------------

The committed netlist ``cells/bbamp.spice`` (hand sizing) on the schematic. The runs are:

- A: ``contra-mode cmrr --terms 3`` (``make cmrr``, part of ``make``), all seven corners.
- B: ``contra-mode mc --corner tt --corner slow --corner fast``, 40 samples, seeds 1 to 40.
- C: ``contra-mode mc --samples 400 --corner tt --corner slow --corner fast``, seeds 1 to 400.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - eq. 16 with gdl, amplifier sign (A)
     - +4.206e-4
     - +5.386e-4
     - +3.357e-4
   * - eq. 24 derived again (A)
     - 1.762e-4
     - 1.791e-4
     - 1.792e-4
   * - tool: Acm/Adm of the nominal run (A)
     - +3.006e-4
     - +3.535e-4
     - +2.619e-4
   * - tool: sigma_x (A)
     - 2.149e-5
     - 3.182e-5
     - 2.102e-5
   * - tool: process CMRR (A)
     - 68.75 dB
     - 66.96 dB
     - 69.76 dB
   * - 40 samples: mean, sigma (B)
     - +3.004e-4, 1.776e-5
     - +3.531e-4, 2.504e-5
     - +2.622e-4, 2.237e-5
   * - 40 samples: sigma / sigma_x (B)
     - 0.827
     - 0.787
     - 1.064
   * - 40 samples: process CMRR (B)
     - 69.03 dB
     - 67.37 dB
     - 69.65 dB
   * - 400 samples: mean, sigma (C)
     - +2.996e-4, 2.275e-5
     - +3.529e-4, 3.352e-5
     - +2.605e-4, 2.223e-5
   * - 400 samples: sigma / sigma_x (C)
     - 1.059
     - 1.053
     - 1.058
   * - 400 samples: process CMRR (C)
     - 68.69 dB
     - 66.87 dB
     - 69.70 dB
   * - first-stage balance (A)
     - -2.78 mV
     - -3.39 mV
     - -2.03 mV

The crossings in run A repeat the locked corners' figures where only the passives differ (ss_bcs as slow, ff_wcs as fast), since Acm/Adm at 1 Hz does not see them. ss_cold gives 69.93 dB and ff_hot_low 66.96 dB. The least process CMRR over the seven corners is 66.96 dB, 6.96 dB above the specification's 60 dB and 4.46 dB above the optimiser's 62.5 dB. The sign-off run on the extracted layout reports 4.348e-4 (67.2 dB) at slow for its own 40 samples, in line with these.

The sensitivity estimate and the samples agree. The nominal d lies within 0.6 % of every sample mean. sigma_x lies inside the 99 % chi-square band of the 40-sample sigma at all three corners, though low at tt and slow, and the 400-sample sigma is 5 % to 6 % above sigma_x at every corner, which is 1.5 to 1.7 standard errors of a 400-sample sigma. The same seeds serve all three corners, so the three ratios are not independent. A 5 % excess in sigma_x moves the process CMRR by 0.1 dB here, because |d| is 3.7 to 4.7 times 3 sigma_x.

The histogram printed by ``contra-mode mc`` puts c = 1/|Acm/Adm| into eight bins of equal probability under eq. 32 with the tool's d and sigma_x. In run B the counts per bin (5 expected) were 3 to 7 at tt, 2 to 8 at slow and 2 to 8 at fast.

Which mismatch terms dominate
-----------------------------

The shares of sigma_x^2 below are the per-term shares that ``contra-mode cmrr --corner tt --corner slow --corner fast --terms 32`` prints, summed by device where a device is named.

- The mirror pair (XM3, XM4) carries most of it, 73 % of sigma_x^2 at tt, 80 % at slow and 81 % at fast. The diode side's threshold (XM3) alone is 35 % at tt and 69 % at slow, while at fast its change falls to 1e-7 and XM4's threshold takes 30 %.
- The second-stage device (XM6) and the tail (XM5) come next, at 5 % to 11 % each. Their thresholds set the current ratio that fixes the first-stage balance.
- The input pair's thresholds change Acm/Adm by 2e-7 or less at every corner. Held by the servo, their mismatch becomes offset, not common-mode gain. The pair enters through W and mobility, 1 % to 3 % a device.
- W and L at the kit's absolute sigmas matter only where L is short. The mirror's 1 um length gives its L terms 8 % (slow) to 38 % (fast) together, while the L terms of the 8 um devices stay below 6e-7.

Where the closed forms stand
----------------------------

Eq. 16 with the load's gdl (the operating point's gm and gds of XM2, XM4 and the tail's gds) is 28 % to 52 % above the simulated d at the three corners, and 68 % above at ss_cold, where the balance is -4.31 mV. Most of the difference is the first-stage imbalance, which the closed form does not see. Widening XM6 in steps at tt moves the simulated d by about 2.3e-5 per mV of balance (``contra-mode cmrr --corner tt --netlist`` on copies with XM6 at 62, 64 and 66 um):

.. list-table::
   :header-rows: 1

   * - XM6 width
     - balance
     - simulated d
     - eq. 16 / simulated
   * - 60 um (committed)
     - -2.78 mV
     - +3.006e-4
     - 1.40
   * - 62 um
     - -1.19 mV
     - +3.383e-4
     - 1.24
   * - 64 um (``tests/cases/bbamp_balanced.spice``)
     - +0.34 mV
     - +3.744e-4
     - 1.12
   * - 66 um
     - +1.80 mV
     - +4.091e-4
     - 1.03

So the closed form holds within 12 % once the first stage is balanced within 0.5 mV, and the comparison in ``tests/test_process.py`` runs on both the committed netlist (0.715, just inside 0.7 to 1.4) and the balanced one. The committed netlist's ratio sits 2 % from the edge of the window. A sizing with more imbalance at tt fails that test; this is a property of the closed form, not of the tool's d.

Eq. 24, derived again with the kit's threshold and geometry sigmas and the pair's and load's 2 Id/gm as overdrive, gives 5.6 to 8.5 times the sensitivity estimate. It carries the pair's threshold mismatch as common-mode gain, which the servo-held circuit turns into offset, and it has no term for the mirror diode's threshold, the second stage or the tail. The paper's closed forms are kept for its own numbers and as the printed cross-check, and the tool reports the circuit's figures.

Second methods and planted faults
---------------------------------

- d against two transfer functions of the follower with a 0 V source between OUT and INN, y = 2 (g1 + g2)/(g1 - g2): 3.00630e-4 against the ``cm`` bench's 3.00632e-4 at tt.
- PSRR from VDD (``psrr`` bench, three AC runs solved from the pin voltages) against -20 log|vout/vdd| of the follower by ``.tf``: within 0.003 dB at tt. ``contra-mode bench psrr noise --corner tt --corner slow --corner fast`` gives 75.91 dB, 72.50 dB and 79.14 dB, and 356.7 nV/rtHz to 422.3 nV/rtHz of input noise at 1 kHz. At tt the noise agreed to 0.4 % with the output noise of a gain of 10 with a noiseless feedback divider, divided by 10 (``tests/test_psrr_noise.py``, whose bound is 10 %).
- The offset of the ``dc`` bench moves by -2.000 mV for a 2 mV source in series with XM2's gate and by +1.999 mV with the source at XM1's gate.
- Five patches on a copy of ``contra_mode/process.py`` double, halve and negate d and double and halve sigma_x. Each is a ``[[fault]]`` of ``signoff/bbamp.toml`` whose command runs ``tests/test_process.py``. In the ``signoff run`` of this change all five were caught, the d faults by the transfer-function test and the sigma_x faults by the chi-square band at tt.

The 3-sigma offset from the samples is 3.43 mV, 3.59 mV and 3.22 mV over 40 samples (run B) and 3.71 mV, 3.87 mV and 3.51 mV over 400 samples (run C), inside the stretch row's 5 mV.
