Optimiser
=========

The optimiser (``contra_mode/optimise.py``, ``make optimise EVALS=N SEED=S``) sizes ``bbamp`` for least active area. It runs a genetic algorithm from pymoo on the schematic with estimated wiring, holds every binding row with a margin at seven corners, and writes ``design/bbamp.toml``. The layout generator then draws that file, and ``signoff run`` judges the layout after extraction.

The problem
-----------

The objective is the active area as ``Sizing.active_area`` computes it: the gate areas of the eight transistors, the capacitor's plate and the resistor's body.

The sink and the bias diode are counts of the tail's unit device, and the second-stage device is a count of the mirror's fingers, as in the hand sizing. This keeps the first stage balanced over process and temperature, because the second-stage device then runs at the mirror's current density wherever the sink runs at the tail's. The second stage's count is a trim (0.80 to 1.25) times the count that gives it that density, 2 ng_mirror ng_sink / ng_tail, rounded. The trim lets the optimiser correct the sink's extra current from its higher drain voltage. Each role's width, length and finger count follow from 15 variables.

.. list-table::
   :header-rows: 1

   * - variable
     - range
     - step
   * - finger width of the pair, the mirror and the tail's unit
     - 0.15 um to 10 um
     - 0.01 um
   * - length of the pair, the mirror and the tail's unit
     - 0.13 um to 10 um
     - 0.01 um
   * - fingers of the pair, the mirror and the tail
     - 1 to 16
     - 1
   * - fingers of the sink
     - 1 to 32
     - 1
   * - fingers of the bias diode
     - 1 to 8
     - 1
   * - trim of the second stage's fingers
     - 0.80 to 1.25
     - 0.01
   * - capacitor sides
     - 5 um to 50 um
     - 0.1 um
   * - resistor length (width 0.5 um, as in the start design)
     - 2 um to 80 um
     - 0.1 um

The steps are multiples of the layout's 5 nm grid and of the 10 nm that a finger under 0.3 um needs. The least finger (0.15 um) and the least capacitor side (5 um, where the comp tap and the output feed still fit beside each other) are the generator's own, and ``tests/test_optimise.py`` holds them equal to the sizing file's limits.

Each candidate is written as a netlist with 20 fF or the last extraction's capacitance, whichever is larger, from each of stage1, mirror and OUT to VSS. ``make wiring`` reads those three nets from the netlist that ``signoff run`` extracted into ``design/wiring.toml``. The values used here (stage1 21.98 fF, mirror 10.54 fF, OUT 28.43 fF) come from the extraction of the hand sizing's layout, so the optimiser used 21.98 fF, 20 fF and 28.43 fF.

.. list-table::
   :header-rows: 1

   * - row
     - held in the optimiser
     - specification
     - corners
   * - supply current
     - at most 40 uA
     - at most 40 uA
     - seven
   * - DC gain
     - at least 61 dB
     - at least 60 dB
     - seven
   * - unity-gain bandwidth
     - at least 2.3 MHz
     - at least 2 MHz
     - seven
   * - phase margin
     - at least 65 deg
     - at least 60 deg
     - seven
   * - first-stage balance (goal)
     - within 5 mV
     - within 5 mV
     - seven
   * - PSRR (stretch)
     - at least 50 dB
     - at least 50 dB
     - seven
   * - process CMRR, the tool's \|d\| + 3 sigma_x
     - at least 62.5 dB
     - at least 60 dB over 40 samples
     - tt, slow, fast
   * - 3-sigma offset (stretch), \|vos\| + 3 sigma from the same steps
     - within 5 mV
     - within 5 mV over 40 samples
     - tt, slow, fast

The seven corners are the three of the specification table and the four crossings of ``signoff/bbamp.toml``. A constraint is the margin divided by the row's limit, so that pymoo's sum of violations weighs the rows alike. A candidate whose run fails, or whose run prints no figure that a row needs, gets a violation of 1000 on every constraint and its reason in the history. Its area is still known and recorded.

One candidate at one corner is a single ngspice run (``contra_mode/batch.py``, ``benches/corner.sp``). The deck holds the follower of the ``dc`` and ``loop`` benches and the open-loop amplifier of the ``cm`` and ``psrr`` benches side by side, sharing only ground. Its control section runs the operating point, the loop, the three open-loop runs and, at tt, slow and fast, the 32 sensitivity steps of the tool's process CMRR. Each step is an ``alter`` of both copies, an operating point for the offset and the two open-loop runs. This is 7 ngspice processes a candidate instead of 33 a corner. In a trial of 8 candidates on the earlier variables (``contra-mode optimise --evals 8 --seed 1 --population 4``) a candidate took about 13 s of CPU, and one batched run at tt with its steps took 3.8 s when timed alone.

``tests/test_optimise.py`` holds the batched run to ``contra-mode cmrr`` on the committed netlist (d and sigma_x within 0.1 % at tt, slow and fast) and to the ``dc``, ``loop`` and ``psrr`` benches at slow. Its offset sigma is compared with 40 Monte Carlo samples inside the 99 % chi-square band.

The run that made the sizing
----------------------------

Run O1 made the committed sizing. It was ``contra-mode optimise --evals 1600 --seed 1 --workers 7`` at commit cc774a8, which is ``make optimise EVALS=1600 SEED=1`` with one of the eight cores left for other work. The worker count does not change the result, because every candidate keeps its place in the order of evaluation (``tests/test_optimise.py`` compares a short run on 1 and on 4 workers). A run with ``--corner`` is a study and does not write the sizing file. The run took 3943 s on 7 workers, about 17 s of worker time a candidate while test runs shared the machine. The algorithm is pymoo's GA with a population of 40, its default crossover and mutation, duplicates removed, and every offspring snapped to the steps above. The first generation is the hand sizing and 39 draws around it, each size within a factor of two and the trim within 10 %.

Of the 1600 candidates 1037 were feasible and none failed to simulate. Among the infeasible ones the phase margin failed in 301, the balance in 159, the bandwidth in 131, the offset in 119, the process CMRR in 74 and the gain in 16 (a candidate may fail several).

.. list-table::
   :header-rows: 1

   * - generation
     - evaluations
     - feasible so far
     - least feasible active area (um2)
   * - 0
     - 40
     - 1
     - 1571.0 (the hand sizing)
   * - 1
     - 80
     - 4
     - 1273.2
   * - 5
     - 240
     - 56
     - 1202.0
   * - 10
     - 440
     - 190
     - 1006.9
   * - 15
     - 640
     - 331
     - 892.6
   * - 20
     - 840
     - 482
     - 816.6
   * - 25
     - 1040
     - 624
     - 769.7
   * - 30
     - 1240
     - 775
     - 679.5
   * - 35
     - 1440
     - 924
     - 664.6
   * - 39
     - 1600
     - 1037
     - 615.5

The area was still falling in the last generations, so a run of 2000 evaluations would likely find less. We kept 1600 so that the run, the layout and the sign-off fit in one working session.

An earlier attempt (commit 33572ba) gave each of the six roles its own width, length and finger count, 21 variables. It was stopped after 120 evaluations. Only the hand sizing was feasible, and the balance failed in 117 of the 120 candidates, because independent draws of the sink, the tail, the mirror and the second stage rarely keep the two current densities within the 10 % that 5 mV allows. The tied variables above replaced it.

The chosen design
-----------------

Evaluation 1583 of run O1 has the least active area, 615.5 um2. Its variables gave a trim of 1.04, so the second stage has 2 x 1 x 10 / 2 = 10 fingers. Beside it is the hand sizing, the start design.

.. list-table::
   :header-rows: 1

   * - role
     - hand sizing, W / L (um), fingers
     - optimiser, W / L (um), fingers
   * - pair (XM1, XM2)
     - 16 / 8, 2
     - 10.66 / 6.05, 2
   * - mirror (XM3, XM4)
     - 10 / 1, 2
     - 5.59 / 0.9, 1
   * - tail (XM5)
     - 16 / 8, 4
     - 0.66 / 6.67, 2
   * - second stage (XM6)
     - 60 / 1, 12
     - 55.9 / 0.9, 10
   * - sink (XM7)
     - 48 / 8, 12
     - 3.3 / 6.67, 10
   * - bias diode (XM8)
     - 4 / 8, 1
     - 0.33 / 6.67, 1
   * - Miller capacitor (XC1)
     - 26 x 26
     - 27.1 x 14.0
   * - nulling resistor (XR1)
     - 0.5 x 30
     - 0.5 x 36.2

The tail's unit shrank to a 0.33 um finger, because the unit's current is set by IBIAS and its ratio alone, and a narrow unit costs little gate area at 6.67 um. The tail carries 2 uA and the sink 10 uA, against 4 uA and 12 uA in the hand sizing. The capacitor is 0.57 pF instead of 1.0 pF, which the pair's lower gm at half the tail current allows at about the same bandwidth (5.58 MHz at tt after extraction, against 6.07 MHz for the hand sizing on the schematic).

The run's margins on the schematic with wiring (figure less limit, in the row's unit; the limits are the optimiser's):

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - slow
     - fast
     - ss_bcs
     - ff_wcs
     - ss_cold
     - ff_hot_low
   * - supply current (at most 40 uA)
     - +27
     - +29.6
     - +24.3
     - +29.6
     - +24.3
     - +29.6
     - +24.4
   * - DC gain (at least 61 dB)
     - +12.2
     - +9.55
     - +14.5
     - +9.55
     - +14.5
     - +12
     - +8.78
   * - unity-gain bandwidth (at least 2.3 MHz)
     - +3.29
     - +1.2
     - +7.07
     - +1.83
     - +6.2
     - +3.52
     - +3.12
   * - phase margin (at least 65 deg)
     - +7.16
     - +9.27
     - +2.78
     - +0.743
     - +15.1
     - +7.71
     - +6.34
   * - balance (within 5 mV)
     - +4.49
     - +3.87
     - +4.77
     - +3.87
     - +4.77
     - +3.46
     - +4.61
   * - PSRR (at least 50 dB)
     - +29
     - +25.1
     - +32.7
     - +25.1
     - +32.7
     - +26
     - +25.1
   * - process CMRR (at least 62.5 dB)
     - +7.76
     - +3.68
     - +10.7
     -
     -
     -
     -
   * - 3-sigma offset (within 5 mV)
     - +0.45
     - +0.286
     - +0.668
     -
     -
     -
     -

The phase margin at ss_bcs and the offset at slow bind. The balance is far from its limit, within 1.54 mV at every corner.

After extraction
----------------

The layout of commit 22deaf9 is 55.88 um x 30.35 um (1696 um2). ``signoff run signoff/bbamp.toml`` on it (run S1) gave SIGNOFF PASS with 103.7 fF and 156 resistors of wiring, and caught all eight planted faults. Its extraction has 18.59 fF on stage1, 6.58 fF on mirror and 18.14 fF on OUT (``contra-mode wiring`` read on it), less than the 21.98 fF, 20 fF and 28.43 fF that the optimiser assumed. ``design/wiring.toml`` still holds the values that run O1 used.

Run X1 is ``contra-mode bench dc loop cm psrr --netlist`` on that extracted netlist at the seven corners.

.. list-table::
   :header-rows: 1

   * - corner
     - supply current (uA)
     - DC gain (dB)
     - UGB (MHz)
     - phase margin (deg)
     - balance (mV)
     - Acm/Adm
     - PSRR (dB)
   * - tt
     - 12.98
     - 73.12
     - 5.58
     - 73.72
     - -0.91
     - +1.946e-4
     - 78.32
   * - slow
     - 10.36
     - 70.52
     - 3.49
     - 75.55
     - -1.44
     - +2.961e-4
     - 74.64
   * - fast
     - 15.64
     - 75.52
     - 9.39
     - 69.70
     - -0.23
     - +1.296e-4
     - 81.85
   * - ss_bcs
     - 10.36
     - 70.52
     - 4.11
     - 67.25
     - -1.44
     - +2.961e-4
     - 74.64
   * - ff_wcs
     - 15.64
     - 75.52
     - 8.52
     - 81.87
     - -0.23
     - +1.296e-4
     - 81.85
   * - ss_cold
     - 10.36
     - 72.95
     - 5.81
     - 74.29
     - -1.85
     - +1.201e-4
     - 75.59
   * - ff_hot_low
     - 15.58
     - 69.77
     - 5.41
     - 72.86
     - -0.87
     - +3.663e-4
     - 74.45

The phase margin at ss_bcs is 67.25 degrees after extraction, 1.5 degrees above the optimiser's 65.74 degrees with estimated wiring, because the real wiring is lighter.

The sign-off run S1 reports the least figure of each row over the corners that the row runs at, on the extracted netlist:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - hand sizing (``signoff run`` at d44c5c9 on the layout of 4b87908; the binding rows as in ``doc/hand_sizing.rst``)
     - optimiser (run S1, commit 22deaf9)
   * - supply current
     - at most 40 uA
     - 21.81 uA at ff_hot_low
     - 15.64 uA at fast
   * - DC gain
     - at least 60 dB
     - 65.40 dB at ff_hot_low
     - 69.77 dB at ff_hot_low
   * - unity-gain bandwidth
     - at least 2 MHz
     - 3.69 MHz at slow
     - 3.49 MHz at slow
   * - phase margin
     - at least 60 deg
     - 67.87 deg at ss_bcs
     - 67.25 deg at ss_bcs
   * - process CMRR, 40 samples
     - within +/-1e-3
     - 4.35e-4 (67.2 dB) at slow
     - 5.12e-4 (65.8 dB) at slow
   * - area, bounding box
     - at most 6000 um2 (stretch 4000 um2)
     - 3259.6 um2 (66.09 um x 49.32 um)
     - 1696.0 um2 (55.88 um x 30.35 um)
   * - 3-sigma offset, 40 samples (stretch)
     - within +/-5 mV
     - -4.35 mV at tt
     - +4.21 mV at tt
   * - PSRR (stretch)
     - at least 50 dB
     - 72.21 dB at slow
     - 74.45 dB at ff_hot_low
   * - first-stage balance (goal)
     - within +/-5 mV
     - -4.57 mV at ss_cold
     - -1.85 mV at ss_cold

The active area fell from 1571.0 um2 to 615.5 um2 (61 %) and the bounding box from 3259.6 um2 to 1696.0 um2 (48 %). The supply current fell by 28 %. The process CMRR lost 1.4 dB and stays 5.8 dB above the limit. The input noise at 1 kHz rose from 356.7 nV/rtHz to 454.6 nV/rtHz at tt (the stretch row's figure in the same two sign-off runs), since the pair's area and current fell, and it gates nothing.

400-sample Monte Carlo
----------------------

Run M1 is ``make mc SAMPLES=400`` on the committed schematic netlist at the seven corners, seeds 1 to 400. Run M2 is the same Monte Carlo on the netlist that run S1 extracted, at tt, slow, fast and ff_hot_low (``contra-mode mc --samples 400 --netlist ...``).

.. list-table::
   :header-rows: 1

   * - corner
     - process CMRR, M1 schematic
     - tool, schematic
     - process CMRR, M2 extracted
     - 3-sigma offset, M1 (mV)
     - 3-sigma offset, M2 (mV)
   * - tt
     - 70.22 dB
     - 70.26 dB
     - 70.20 dB
     - 4.76
     - 4.83
   * - slow
     - 66.10 dB
     - 66.18 dB
     - 66.06 dB
     - 4.94
     - 5.003
   * - fast
     - 73.27 dB
     - 73.23 dB
     - 73.23 dB
     - 4.52
     - 4.59
   * - ss_bcs
     - 66.10 dB
     - 66.18 dB
     -
     - 4.94
     -
   * - ff_wcs
     - 73.27 dB
     - 73.23 dB
     -
     - 4.52
     -
   * - ss_cold
     - 73.01 dB
     - 73.06 dB
     -
     - 4.71
     -
   * - ff_hot_low
     - 65.26 dB
     - 65.27 dB
     - 65.26 dB
     - 4.89
     - 4.96

Every corner holds 62.5 dB or more in 400 samples, so the sizing was landed. The least is ff_hot_low, where the optimiser did not hold the process CMRR (it holds it at the specification's corners only). Its 65.26 dB is 2.76 dB above the optimiser's margin.

The offset has less room. The optimiser's linear estimate at slow was 4.71 mV, the schematic's 400 samples give 4.94 mV and the extracted netlist's 5.003 mV, 0.003 mV over the stretch row's 5 mV. The specification's row is judged at tt, where run S1 gives 4.21 mV over 40 samples and run M2 4.83 mV over 400. The sensitivity estimate of the offset sigma is 5 % under the samples at slow, and the optimiser holds the offset with no margin for that or for the 40-sample scatter, unlike the process CMRR. ``signoff/pending`` carries this as ``contra_mode:offset_margin``.

Planted faults
--------------

Two faults patch ``design/bbamp.toml`` in a copy, where ``make build`` rebuilds the netlist and the layout and ``signoff run`` judges the copy. Each patch says in its first lines that it is a deliberate test bug, and each must be renewed when the sizing changes.

The lengths come from short sweeps on the schematic without wiring, one sizing file a point (``contra-mode cmrr`` and ``contra-mode bench dc`` at tt, slow and fast for the tail, ``contra-mode bench loop`` at seven corners for the capacitor).

.. list-table::
   :header-rows: 1

   * - tail length (um)
     - tool's process CMRR at slow
     - balance at slow (mV)
   * - 6.67 (the sizing)
     - 66.18 dB
     - -1.13
   * - 5.5
     - 61.18 dB
     - +7.60
   * - 5.0
     - 59.46 dB
     - +12.00
   * - 4.5
     - 57.85 dB
     - +16.94
   * - 4.0
     - 56.32 dB
     - +22.55
   * - 3.0
     - 53.32 dB
     - +36.64

A shorter tail carries more current at the same width, which unbalances the first stage as well as raising the tail's output conductance. ``tests/faults/tail_length.patch`` sets 4.5 um, 2.1 dB under 60 dB on the schematic, so that the 40-sample scatter cannot hide it. Run S1 caught it with 1.294e-3 (57.8 dB) at slow.

.. list-table::
   :header-rows: 1

   * - capacitor length (um, width 27.1 um)
     - least phase margin on the schematic
   * - 14.0 (the sizing)
     - 67.6 deg at ss_bcs
   * - 12.0
     - 62.4 deg at ss_bcs
   * - 10.0
     - 53.6 deg at fast
   * - 8.0
     - 42.0 deg at fast

``tests/faults/miller_cap.patch`` sets 10.0 um. Run S1 caught it with 53.39 degrees at fast, three corners under 60 degrees.

Other modes
-----------

``contra-mode optimise --pareto`` (``make pareto``) adds the greatest supply current over the corners as a second objective and runs NSGA-II from the same start. It writes the feasible non-dominated designs to ``build/optimise/pareto/front.csv`` and prints the least-area and least-current ones. Run P1, ``make pareto EVALS=200 SEED=1`` at commit 22deaf9, took 538 s on 8 workers and found 55 feasible candidates. Its front holds 3 designs, from 1100.9 um2 at 16.39 uA to 1352.7 um2 at 11.76 uA (the greatest current over the seven corners). 200 evaluations are far too few to compare with run O1, and no sizing was taken from it.

``make optimise MODE=worstcase`` is the baseline, with the pseudo worst case of the paper's Sec. II (60 dB) in place of the process CMRR row, and ``make optimise ENGINE=optuna`` solves the same problem with Optuna's TPE sampler. ``doc/area_study.rst`` compares them with run O1. Its run W1 found a design of 481.6 um2 that also meets every row of the process mode, so O1's 615.5 um2 is not the least area of this problem. The signed-off cell stays O1's.

The evaluation function is the same on a Dask cluster: ``pymoo.parallelization.dask.DaskParallelization`` with a ``dask.distributed`` client takes the place of the local thread pool. ``tests/test_optimise.py`` starts a ``LocalCluster`` of two single-thread workers and gets the same margins, areas and reasons for four candidates as the local pool.

Tests
-----

``tests/test_optimise.py`` holds the margins (a candidate 0.1 uA, 0.1 dB, 0.01 MHz, 0.1 degree or 0.1 mV past each limit is infeasible and one just inside feasible, at a corner of each kind), the choice of the worst margin, the least area, the least current and the front in both orders, the objective of the hand sizing against its area by hand (1571 um2), the refusal of a garbled vector, a zero budget and an unknown option, a failed run and a missing figure as reasons, two runs with the same seed giving the same candidates, the history file, the wiring file and its sum by hand, and the batched run against the benches and the one-run-a-step sensitivity.
