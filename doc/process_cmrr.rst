The tool's process CMRR against Monte Carlo
===========================================

The tool reports the process CMRR of a bbamp netlist as (3 sigma_x + \|d\|)^-1, the figure of "Analysis of Random Common-Mode Rejection Ratio in Op-Amps", Sec. IV, with both parts taken from the simulator rather than from the paper's closed forms.

- d is the Acm/Adm of the nominal ``cm`` bench at the corner (vd = INP - INN; the paper's d is its negative).
- sigma_x comes from a sensitivity run. Each of the eight transistors gets one ``cm`` run for each of its four mismatch parameters at +1 sigma: the threshold by a source in series with the gate, the mobility by ``alter`` of the PSP instance's factuo, and W and L on the instance line. sigma_x^2 is the sum of the squared changes of Acm/Adm. The sigmas are read from the kit's mismatch library at run time and scaled as the kit's mismatch models scale them (threshold and mobility by 1/sqrt(W L), W and L absolute).
- The Monte Carlo (``contra-mode mc``, ``make mc``) runs the ``cm`` and ``dc`` benches with the kit's mismatch models, sample k with ngspice seed k. It gives Acm/Adm and the offset of each sample. It runs on any netlist of the cell, the extracted one too (``make mc NETLIST=build/signoff/bbamp/netlists/bbamp.spice``), because the kit's models draw every instance. The sensitivity run moves the schematic's eight devices and refuses an extracted netlist, so ``mc`` takes the tool's d and sigma_x from ``cells/bbamp.spice`` when it is handed one.

All runs go through the runner on spicelib and batch ngspice, one thread and one run folder a run, spread over the machine's cores. A sensitivity run at one corner is 33 ngspice runs. The whole ``contra-mode cmrr`` at tt, with its operating point and its all-at-3-sigma run, took 4.9 s on 2 cores (run H4 below). 400 samples at three corners took 50 s on this machine's 8 cores in run C and 220 s on 2 cores in run H3. The note's first version gave about 1 s for one sensitivity run on 8 cores, from a run that was not kept.

The threshold source was checked against the kit's own parameter. Moving delvto of XM5 (NMOS) and of XM3 (PMOS) by 1 mV with ``alter`` changes Acm/Adm by the same amount as the series source, to 2 % (``tests/test_process.py``), so the sense of each term is the kit's sense.

Figures at the three corners of the specification
--------------------------------------------------

The hand sizing's netlist on the schematic. It was ``cells/bbamp.spice`` when runs A to D were made, and is ``tests/cases/bbamp_hand.spice`` since the optimiser's sizing replaced it. The runs are:

- A: ``contra-mode cmrr --terms 3`` (``make cmrr``, part of ``make``), all seven corners.
- B: ``contra-mode mc --corner tt --corner slow --corner fast``, 40 samples, seeds 1 to 40.
- C: ``contra-mode mc --samples 400 --corner tt --corner slow --corner fast``, seeds 1 to 400.
- D: three runs of ``contra-mode mc --samples 2000``, one a corner with seeds no test uses: ``--seed 300001 --corner tt``, ``--seed 310001 --corner slow`` and ``--seed 320001 --corner fast``.

Runs A to C were made for the note's first version (commit 591cb70), and run D on the working tree just before commit 8a7ddda. The commits that they ran at were not recorded, and their output was not kept. We repeated runs A to C and the note's other short runs on the schematic at commit fcc29ff on 2 cores, each command with ``--netlist tests/cases/bbamp_hand.spice``:

- H1: ``contra-mode cmrr --terms 3``, all seven corners, 28 s. It repeats run A.
- H2: ``contra-mode mc --corner tt --corner slow --corner fast``, 40 samples, seeds 1 to 40, 30 s. It repeats run B.
- H3: ``contra-mode mc --samples 400 --corner tt --corner slow --corner fast``, seeds 1 to 400, 220 s. It repeats run C.
- H4: ``contra-mode cmrr --corner tt``, 4.9 s.
- H5: ``contra-mode bench psrr noise --corner tt --corner slow --corner fast``.
- H6: ``contra-mode cmrr --corner tt`` on ``tests/cases/bbamp_balanced.spice`` and on two copies of the hand netlist with XM6 at 62 um and 66 um.
- H7: ``contra-mode cmrr --corner tt --corner slow --corner fast --terms 32``, 14 s.

H1, H2 and H3 give every figure of runs A, B and C in the table below to the digits shown. Run D (6000 samples) was not repeated.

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
   * - 2000 samples: mean, sigma (D)
     - +3.009e-4, 2.159e-5
     - +3.531e-4, 3.252e-5
     - +2.619e-4, 2.106e-5
   * - 2000 samples: sigma / sigma_x (D)
     - 1.005
     - 1.022
     - 1.002
   * - 2000 samples: process CMRR (D)
     - 68.74 dB
     - 66.92 dB
     - 69.76 dB
   * - first-stage balance (A)
     - -2.78 mV
     - -3.39 mV
     - -2.03 mV

The crossings in run A repeat the locked corners' figures where only the passives differ (ss_bcs as slow, ff_wcs as fast), since Acm/Adm at 1 Hz does not see them. ss_cold gives 69.93 dB and ff_hot_low 66.96 dB. The least process CMRR over the seven corners is 66.96 dB, 6.96 dB above the specification's 60 dB and 4.46 dB above the optimiser's 62.5 dB. The sign-off run on the extracted layout (``.ci/run`` on a fresh clone of commit 4a49130) reports 4.348e-4 (67.2 dB) at slow for its own 40 samples, in line with these.

The sensitivity estimate and the samples agree. The nominal d lies within 0.6 % of every sample mean. sigma_x lies inside the 99 % chi-square band of the 40-sample sigma at all three corners, though low at tt and slow.

The 400-sample sigma of run C is 5 % to 6 % above sigma_x at every corner, 1.5 to 1.7 standard errors of a 400-sample sigma. Run D settles this. Over 2000 samples a corner, with a seed block of its own at each corner, sigma / sigma_x is 1.005, 1.022 and 1.002, within 1.4 standard errors (1.6 % for 2000 samples) of 1, and the process CMRR from the samples is within 0.04 dB of the tool's. The excess of run C is sampling scatter that the three corners share, since they draw from the same seeds. Sample by sample, the deviations of Acm/Adm from their mean correlate with r = 0.88 between tt and slow, 0.75 between tt and fast and 0.34 between slow and fast, so the three excesses of run C are not three independent findings. These correlations first came from ``process.monte_carlo`` at each corner and ``numpy.corrcoef`` in a Python session on the working tree just before commit 8a7ddda, which was not kept. The Acm/Adm of run H3's 1200 ``cm`` runs, read back from its run folders and put through ``numpy.corrcoef``, give the same three figures. Run D leaves room for an error of sigma_x, from the +1 sigma steps or elsewhere, of about 3 % at most. A 5 % excess in sigma_x would move the process CMRR by 0.1 dB here, because \|d\| is 3.7 to 4.7 times 3 sigma_x.

The histogram printed by ``contra-mode mc`` puts c = 1/\|Acm/Adm\| into eight bins of equal probability under eq. 32 with the tool's d and sigma_x. In run B the counts per bin (5 expected) were 3 to 7 at tt, 2 to 8 at slow and 2 to 8 at fast, and run H2 gives the same counts.

After extraction
----------------

The netlist that ``signoff run`` extracts from the layout (wire resistance and capacitance, each finger a separate instance, 37 transistors in place of 8) was put through the same Monte Carlo. The layout is the hand sizing's of commit 4b87908. The runs are:

- E: ``contra-mode mc --samples 400 --corner tt --corner slow --corner fast --netlist build/signoff/bbamp/netlists/bbamp.spice``, seeds 1 to 400, about 100 s on 8 cores. The tool's figures beside them are the schematic's (run A).
- F: ``contra-mode bench cm dc --corner tt --corner slow --corner fast --netlist build/signoff/bbamp/netlists/bbamp.spice``, the nominal extracted netlist.

Runs E and F ran on the working tree just before commit 8a7ddda, as run D did, and were not kept. Both need the netlist that a ``signoff run`` extracts, so they were not repeated.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - extracted, nominal Acm/Adm (F)
     - +2.898e-4
     - +3.424e-4
     - +2.515e-4
   * - extracted, first-stage balance (F)
     - -3.11 mV
     - -3.66 mV
     - -2.42 mV
   * - extracted, 400 samples: mean, sigma (E)
     - +2.891e-4, 2.015e-5
     - +3.406e-4, 3.100e-5
     - +2.518e-4, 1.922e-5
   * - extracted, 400 samples: sigma / schematic sigma_x (E)
     - 0.938
     - 0.974
     - 0.915
   * - extracted, 400 samples: process CMRR (E)
     - 69.13 dB
     - 67.26 dB
     - 70.19 dB
   * - schematic, 400 samples: process CMRR (C)
     - 68.69 dB
     - 66.87 dB
     - 69.70 dB
   * - extracted, 400 samples: 3-sigma offset (E)
     - 3.47 mV
     - 3.62 mV
     - 3.29 mV

The extracted netlist rejects common mode 0.4 dB to 0.5 dB better than the schematic at all three corners, for two reasons that can be told apart.

- The nominal d is 3 % to 4 % lower. Wire resistance moves the first-stage balance by -0.27 mV to -0.39 mV, and d falls with it. At the 2.3e-5 per mV of the XM6 sweep below (run at tt) the balance accounts for 55 % to 85 % of the drop, and the rest was not traced.
- The spread is 3 % to 9 % lower, because the kit's models draw dW and dL once an instance. On the schematic a device of ng fingers takes one draw, and in the layout each finger takes its own. The threshold and mobility terms scale with the finger's area and do not change, but the W terms' variance grows by ng and the L terms' falls by ng. The mirror's 1 um length gives its L terms 7 % (slow) to 38 % (fast) of sigma_x^2 (run H7), and these halve with its two fingers. Applying these factors to the 32 terms of the sensitivity run at each corner gives 2.041e-5, 3.136e-5 and 1.952e-5, which is 0.950, 0.986 and 0.929 of the schematic's sigma_x. These figures first came from ``process.sensitivity`` in a Python session on the working tree just before commit 8a7ddda, which was not kept. The 32 terms of run H1 at each corner, read back from its run folders with the same factors, give the same figures. The 400-sample sigmas of run E are within 1.5 % of these.

With the nominal d of run F and these per-finger figures, (3 sigma_x + \|d\|)^-1 gives 69.09 dB, 67.20 dB and 70.17 dB, within 0.06 dB of run E. The tool's figure on the schematic is thus 0.2 dB to 0.4 dB below what the layout gives. The sign-off's own 40 samples on the same extracted netlist gave 4.348e-4 (67.2 dB) at slow (``signoff run`` in ``.ci/run`` on a fresh clone of commit 4a49130).

The 3-sigma offset of run E is 3.29 mV to 3.62 mV. The sign-off's 40-sample stretch figure on the same netlist is -4.35 mV at tt, in that same run. A 40-sample sigma scatters by about 11 % a standard error, so the two are 2 standard errors apart, and the difference was not traced further.

The histogram of run E sits to the high-c side of eq. 32, because it is drawn with the schematic's d and sigma_x, and both are larger than the layout's.

Which mismatch terms dominate
-----------------------------

The shares of sigma_x^2 below are the per-term shares of run H7 (``contra-mode cmrr --corner tt --corner slow --corner fast --terms 32``), summed by device where a device is named. The sums were taken from the unrounded changes in its run folders. The note's first version (commit 591cb70, from a run that was not kept) gave 8 % for the mirror's L terms at slow, where H7 gives 7 %. Every other share below is as H7 gives it.

- The mirror pair (XM3, XM4) carries most of it, 73 % of sigma_x^2 at tt, 80 % at slow and 81 % at fast. The diode side's threshold (XM3) alone is 35 % at tt and 69 % at slow, while at fast its change falls to 1e-7 and XM4's threshold takes 30 %.
- The second-stage device (XM6) and the tail (XM5) come next, at 5 % to 11 % each. Their thresholds set the current ratio that fixes the first-stage balance.
- The input pair's thresholds change Acm/Adm by 2e-7 or less at every corner. Held by the servo, their mismatch becomes offset, not common-mode gain. The pair enters through W and mobility, 1 % to 3 % a device.
- W and L at the kit's absolute sigmas matter only where L is short. The mirror's 1 um length gives its L terms 7 % (slow) to 38 % (fast) together, while the L terms of the 8 um devices stay below 6e-7.

Where the closed forms stand
----------------------------

Eq. 16 with the load's gdl (the operating point's gm and gds of XM2, XM4 and the tail's gds) is 28 % to 52 % above the simulated d at the three corners, and 68 % above at ss_cold, where the balance is -4.31 mV. Most of the difference is the first-stage imbalance, which the closed form does not see. Widening XM6 in steps at tt moves the simulated d by about 2.3e-5 per mV of balance. The sweep behind the note's first version (commit 591cb70) was not kept. Run H6 gives the table below to the digits shown, and its 60 um row is run H1's.

.. list-table::
   :header-rows: 1

   * - XM6 width
     - balance
     - simulated d
     - eq. 16 / simulated
   * - 60 um (the hand sizing)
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

So the closed form holds within 12 % once the first stage is balanced within 0.5 mV. ``tests/test_process.py::test_eq16_with_gdl_on_a_balanced_netlist`` holds the simulated d over eq. 16 within 0.7 to 1.4 on the committed netlist and on the balanced one. When the hand sizing was the committed netlist its ratio was 0.715 (1 / 1.40 in run H1), 2 % from the edge of the window. A sizing with more imbalance at tt fails that test. This is a property of the closed form, not of the tool's d.

Eq. 24, derived again with the kit's threshold and geometry sigmas and the pair's and load's 2 Id/gm as overdrive, gives 5.6 to 8.5 times the sensitivity estimate. It carries the pair's threshold mismatch as common-mode gain, which the servo-held circuit turns into offset, and it has no term for the mirror diode's threshold, the second stage or the tail. The paper's closed forms are kept for its own numbers and as the printed cross-check, and the tool reports the circuit's figures.

Second methods and planted faults
---------------------------------

The first four items below are second methods that tests run on the committed netlist at tt. The figures given here are the hand sizing's, from runs of the same decks made for the note's first version (commits 591cb70 and 676e42f), and those runs were not kept. The tests hold each method within a wider bound, not these figures.

- d against two transfer functions of the follower with a 0 V source between OUT and INN, y = 2 (g1 + g2)/(g1 - g2): 3.00630e-4 against the ``cm`` bench's 3.00632e-4 at tt. ``tests/test_process.py::test_d_against_transfer_function`` runs the deck ``tests/cases/transfer_follower.sp`` and requires the same sign and a ratio of 0.7 to 1.4.
- PSRR from VDD (``psrr`` bench, three AC runs solved from the pin voltages) against -20 log\|vout/vdd\| of the follower by ``.tf``: within 0.003 dB at tt. ``tests/test_psrr_noise.py::test_psrr_against_follower_transfer_function`` requires the same sign and 0.5 dB.
- The offset of the ``dc`` bench moves by -2.000 mV for a 2 mV source in series with XM2's gate and by +1.999 mV with the source at XM1's gate. ``tests/test_psrr_noise.py::test_offset_follows_gate_source`` requires each move within 0.1 mV.
- At tt the input noise agreed to 0.4 % with the output noise of a gain of 10 with a noiseless feedback divider, divided by 10. ``tests/test_psrr_noise.py::test_noise_against_gain_of_ten`` requires 10 %.
- Five patches on a copy of ``contra_mode/process.py`` double, halve and negate d and double and halve sigma_x. Each is a ``[[fault]]`` of ``signoff/bbamp.toml`` whose command runs ``tests/test_process.py``. In ``.ci/run`` on a fresh clone of commit 4b87908 all five were caught, the d faults by ``test_d_against_transfer_function`` and the sigma_x faults by ``test_sigma_x_against_samples[tt]``.

Run H5 gives a PSRR of 75.91 dB, 72.50 dB and 79.14 dB and an input noise at 1 kHz of 357.0 nV/rtHz, 422.3 nV/rtHz and 283.9 nV/rtHz at tt, slow and fast. The note's first version gave the same PSRR and 356.7 nV/rtHz to 422.3 nV/rtHz of noise, from a run that was not kept. H5 does not repeat that range.

The 3-sigma offset from the samples is 3.43 mV, 3.59 mV and 3.22 mV over 40 samples (runs B and H2) and 3.71 mV, 3.87 mV and 3.51 mV over 400 samples (runs C and H3), inside the stretch row's 5 mV.
