Area study
==========

The plan's claim is that sizing by worst-case mismatch wastes area, and that the process CMRR of "Analysis of Random Common-Mode Rejection Ratio in Op-Amps" (Sec. IV) saves it. We sized ``bbamp`` twice with the same optimiser to measure this: once against the process CMRR, as the signed-off cell of the time was sized (run O1), and once against the pseudo worst case of the paper's Sec. II, the client's present method. We also solved the process problem a second time with Optuna in place of pymoo.

The result goes against the plan. With the optimiser's other rows in place, neither CMRR row decides the area. The 3-sigma offset and the phase margin bind in both runs, and the worst-case run ended with the smaller design. Its sizing holds every row of the process mode too. The difference between the two runs is therefore the spread of the genetic algorithm at 1600 evaluations, not the definition.

Every run of this study used the optimiser before its repair (pymoo's GA alone on linear sizes, the offset held at 5 mV, commits up to 6e8d01f). The repaired search of ``doc/optimiser.rst`` reached 491.4 um2 to 579.6 um2 in the process mode with the offset held at 4.4 mV (its runs R1 to R9), and the signed-off cell is now its run R7 (505.1 um2), no longer O1. The comparison of the two definitions has not been repeated with the repaired search.

The two definitions
-------------------

At one corner the tool has d, the nominal Acm/Adm of the ``cm`` bench, and the change s of Acm/Adm for each of the 32 mismatch variables at +1 sigma (threshold, mobility, width and length of each of the eight transistors), all from one batched ngspice run.

.. list-table::
   :header-rows: 1

   * - definition
     - figure
     - held in the optimiser
   * - process CMRR (Sec. IV, eq. 45)
     - (\|d\| + 3 sigma_x)^-1, with sigma_x the root sum of squares of s
     - 62.5 dB at tt, slow and fast (the 60 dB limit with the margin for 40-sample scatter)
   * - pseudo worst case (Sec. II)
     - (\|d\| + 3 sum \|s\|)^-1, every variable at 3 sigma in the direction that adds to d
     - 60 dB at tt, slow and fast

The baseline is ``make optimise MODE=worstcase``. Only the CMRR row changes. The supply current, gain, bandwidth, phase margin, balance and PSRR rows stay at all seven corners, and the 3-sigma offset at tt, slow and fast. The wiring, variables, start population and seed are those of the process mode. The pseudo worst case is one fixed sample, so it has no sampling scatter and is held at 60 dB with no margin. The adverse direction of each variable is the sign of its step, so the baseline costs no Monte Carlo and no more simulation than the process mode. Like the process CMRR, it is held at the specification's three corners and not at the four crossings, so that the two modes differ in the definition only. The figures at the crossings are given below.

The gap between the two figures is set by kappa = sum \|s\| / sigma_x. With n equal terms kappa is the root of n, and with one dominant term it is 1. To hold the same figure by the pseudo worst case as by the process definition, sigma_x must be smaller by exactly kappa, whatever d is. Every term of sigma_x falls as one over the root of its device's gate area, so the devices that set sigma_x must grow by kappa squared.

``contra-mode cmrr`` prints the pseudo worst case beside the process CMRR and checks it with a second simulation, the ``cm`` measurement run once with all 32 variables at 3 sigma at once, each in its adverse direction. ``tests/test_cmrr.py`` checks the formula against a sum by hand with two variables (both orders, both signs of d) and against the paper's printed figures. ``tests/test_optimise.py`` holds the second simulation within 15 % of the linear sum at tt and slow, with the reversed directions giving less than half of it.

Runs
----

.. list-table::
   :header-rows: 1

   * - run
     - command
     - commit
   * - O1
     - ``make optimise EVALS=1600 SEED=1`` on 7 workers, the committed sizing (``doc/optimiser.rst``)
     - cc774a8
   * - W1
     - ``make optimise EVALS=1600 SEED=1 MODE=worstcase`` on 4 workers, 6922 s, written to ``design/bbamp_worstcase.toml``
     - fc1f754
   * - T1
     - ``make optimise EVALS=2000 SEED=1 ENGINE=optuna`` on 4 workers, 8753 s
     - fc1f754
   * - P2
     - ``contra-mode optimise --evals 2000 --seed 1 --workers 4 --out ...``, the process run of O1 carried on to 2000 evaluations, 8955 s
     - 559d647
   * - Y1, X2
     - each final design evaluated once in the other mode (``contra-mode optimise --evals 1 --population 1 --start FILE --mode M``)
     - 559d647
   * - C1, C2
     - ``contra-mode cmrr --terms 3`` on ``cells/bbamp.spice`` and on ``cells/bbamp_worstcase.spice``
     - 559d647, 80d3a36
   * - M1, M3
     - 400-sample Monte Carlo of each schematic, seeds 1 to 400 (M1 ``make mc SAMPLES=400`` on O1's schematic at the seven corners, M3 ``contra-mode mc --samples 400 --netlist cells/bbamp_worstcase.spice`` at tt, slow and fast)
     - 22deaf9, 80d3a36
   * - B1
     - ``make baseline``, the baseline's netlist and layout
     - 80d3a36
   * - V1
     - ``batch.run`` at slow on each design's wired schematic, the optimiser's own call, from a Python session (no command of the tree prints these terms), with each threshold's share of the offset's variance taken from ``Figures.offset_terms``
     - 559d647

W1, T1 and P2 shared the eight cores for most of their time, so their seconds are not comparable with O1's. P2's first 1600 evaluations are those of O1, row for row (its history file equals O1's over those rows), which also shows that O1 can be repeated from the tree.

Least area by each definition
-----------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - process CMRR (O1, evaluation 1583)
     - pseudo worst case (W1, evaluation 1563)
     - worst case / process
   * - active area
     - 615.5 um2
     - 481.6 um2
     - 0.78
   * - bounding box
     - 55.88 um x 30.35 um = 1696 um2 (the layout that S1 signed off, ``doc/optimiser.rst``)
     - 56.26 um x 31.03 um = 1746 um2 (B1)
     - 1.03
   * - greatest supply current over the seven corners, in its run
     - 15.66 uA
     - 14.67 uA
     -
   * - least margin in its own run
     - offset at slow +0.286 mV, phase margin at ss_bcs +0.743 deg
     - offset at slow +0.021 mV, phase margin at ss_bcs +0.689 deg
     -
   * - CMRR margin in its own run, at slow
     - process CMRR +3.68 dB
     - pseudo worst case +2.96 dB
     -
   * - the other mode's CMRR, at slow (Y1, X2)
     - pseudo worst case 61.55 dB, feasible
     - process CMRR 67.86 dB, feasible
     -

The baseline's sizing (W / L in um, fingers) is pair 7.51 / 2.91, 1; mirror 8.48 / 0.9, 2; tail 0.84 / 4.34, 2; second 76.32 / 0.9, 18; sink 3.78 / 4.34, 9; bias 0.42 / 4.34, 1; Cc 29.8 um x 10.3 um; Rz 0.5 um x 50.3 um. Against O1 it has a shorter pair and tail, a smaller capacitor and a wider second stage. Its bounding box is 3 % larger although its active area is 22 % smaller. Neither run had the bounding box as its objective.

Each final design meets the other mode's CMRR row. O1's design holds the pseudo worst case at 61.55 dB at slow (Y1), and W1's holds the process CMRR at 67.86 dB at slow with every other row of the process mode met (X2). The pseudo worst case did cut candidates during the run. In W1 it failed in 138 of the 759 infeasible candidates, against 74 of 563 for the process CMRR in O1. Neither final design is bounded by it, though. Both end on the 3-sigma offset at slow and the phase margin at ss_bcs, rows that the two modes share.

So on this specification the process definition saves no area over the pseudo worst case, and the area ratio of 0.78 measures how far a 1600-evaluation run is from the optimum. O1 stopped at 615.5 um2 while a process-feasible design of 481.6 um2 existed, and P2 reached 545.3 um2 by 2000 evaluations.

400-sample Monte Carlo of each design
-------------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process CMRR, O1's design (M1)
     - process CMRR, baseline (M3)
     - 3-sigma offset, O1's design (M1)
     - 3-sigma offset, baseline (M3)
   * - tt
     - 70.22 dB
     - 70.04 dB
     - 4.76 mV
     - 5.18 mV
   * - slow
     - 66.10 dB
     - 67.78 dB
     - 4.94 mV
     - 5.29 mV
   * - fast
     - 73.27 dB
     - 70.95 dB
     - 4.52 mV
     - 5.03 mV

Both designs sit 6 dB to 13 dB above the specification's 60 dB, and neither is the further above at every corner. The margin is not waste of the worst-case definition but the price of the offset row. The baseline's 400-sample offset is 5.03 mV to 5.29 mV, over the stretch row's 5 mV at all three corners. Its linear estimate in W1 was 4.98 mV at slow, 6 % under the samples, the same shortfall that ``contra_mode:offset_margin`` records for the signed-off cell. The baseline is not signed off and is not the cell, so this is reported here and not mended.

The pseudo worst case at every corner
-------------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - O1's design: process, pseudo worst case, simulated, kappa (C1)
     - baseline: process, pseudo worst case, simulated, kappa (C2)
   * - tt
     - 70.26 dB, 65.34 dB, 64.72 dB, 3.31
     - 70.21 dB, 64.93 dB, 64.92 dB, 3.34
   * - slow
     - 66.18 dB, 61.55 dB, 60.89 dB, 2.89
     - 67.86 dB, 62.96 dB, 63.01 dB, 2.97
   * - fast
     - 73.23 dB, 68.19 dB, 68.12 dB, 3.18
     - 71.18 dB, 65.80 dB, 65.71 dB, 3.02
   * - ss_bcs
     - 66.18 dB, 61.55 dB, 60.89 dB, 2.89
     - 67.86 dB, 62.96 dB, 63.01 dB, 2.97
   * - ff_wcs
     - 73.23 dB, 68.19 dB, 68.12 dB, 3.18
     - 71.18 dB, 65.80 dB, 65.71 dB, 3.02
   * - ss_cold
     - 73.06 dB, 66.98 dB, 66.52 dB, 3.43
     - 71.30 dB, 65.56 dB, 65.50 dB, 3.08
   * - ff_hot_low
     - 65.27 dB, 60.99 dB, 60.22 dB, 3.14
     - 67.93 dB, 63.27 dB, 63.28 dB, 2.97

These are the schematics without wiring, where the optimiser's figures include it. The pseudo worst case meets 60 dB at every corner for both designs, the crossings included, although the baseline held it at tt, slow and fast only. The simulated sample with every variable at 3 sigma agrees with the linear sum within 0.8 dB. The largest terms are the thresholds of the mirror (XM3, XM4) and of the tail (XM5), which carry 65 % to 84 % of sigma_x squared at every corner.

pymoo against Optuna
--------------------

Run T1 is the process problem through Optuna's TPE sampler (multivariate, with its constraint handling and the constant liar for batches) instead of pymoo's GA. The evaluation function, the budget, the seed and the start population are the same. The 40 designs of pymoo's first generation are enqueued as Optuna's first 40 trials, and after that each batch of 40 is asked, evaluated and told in order. The first 40 evaluations of the two runs are therefore the same designs. ``contra-mode history`` reads the least feasible area within the first N evaluations from each history file.

.. list-table::
   :header-rows: 1

   * - evaluations
     - pymoo GA (O1, then P2)
     - Optuna TPE (T1)
   * - 250
     - 1202.0 um2 (evaluation 229)
     - 1186.5 um2 (evaluation 231)
   * - 500
     - 992.8 um2 (evaluation 479)
     - 973.2 um2 (evaluation 446)
   * - 1000
     - 769.7 um2 (evaluation 927)
     - 727.2 um2 (evaluation 712)
   * - 1600
     - 615.5 um2 (evaluation 1583)
     - 727.2 um2 (evaluation 712)
   * - 2000
     - 545.3 um2 (evaluation 1985, P2)
     - 721.2 um2 (evaluation 1923)

Optuna led by a few percent up to 1000 evaluations and then all but stopped. Its best design at 1600 evaluations was still evaluation 712, and by 2000 it had gained 6 um2, ending at 721.2 um2. That is 17 % above pymoo's 615.5 um2 at 1600 and 32 % above its 545.3 um2 at 2000. Only 471 of its 2000 candidates were feasible (24 % after the shared start), against 1037 of O1's 1600. Among its infeasible candidates the phase margin failed in 738, the offset in 523 and the process CMRR in 322. No candidate repeated an earlier one, so every count is of distinct designs. pymoo stays the default engine. This is one seed of each, and TPE was run with its defaults apart from the multivariate model, the start population and the batches.

The paper's case
----------------

The paper's Table 2 amplifier has d = -6.55e-4 and sigma_x = 2.976e-4. Its process CMRR is 56.2 dB (eq. 45, reproduced by ``contra-mode paper``), and Sec. II gives a pseudo worst case of 49.6 dB, with the random part alone at 51.6 dB. That random part is 3 sum \|s\| = 2.63e-3, so kappa is 2.95 for the paper's stage. The random part by the process definition is 3 sigma_x = 8.93e-4 (61.0 dB), 9.4 dB better than by the pseudo worst case. The total gap shrinks to 6.6 dB only because d adds the same amount to both.

Our kit gives nearly the same kappa, 2.89 to 3.43 over the seven corners and the two designs (C1, C2). There are 32 variables, but three thresholds carry most of sigma_x, so kappa stays near 3 rather than near the root of 32. To meet a CMRR by the pseudo worst case that the process definition already meets, sigma_x must fall by kappa, and the gate area of the mirror and the tail must grow by kappa squared, 8 to 12 times on our kit and 8.7 times for the paper's stage. That is what the 6.6 dB gap costs wherever the CMRR row binds. The optimiser's limits narrow it. Holding 60 dB by the pseudo worst case against 62.5 dB by the process definition at O1's slow corner (d = 3.08e-4) allows a sigma_x of 7.98e-5 against 1.47e-4, 1.85 times less, which is 3.4 times the area of those devices.

In ``bbamp`` the offset row asks for the mirror to be large first. In run V1 the thresholds of the mirror carry 79 % of the offset's variance in O1's design and 48 % in the baseline, and the pair's thresholds most of the rest, and once the 5 mV 3-sigma offset is met the CMRR holds 61.5 dB to 68.2 dB by the pseudo worst case at the specification's corners. The saving that the plan expected would appear in a block whose CMRR row binds before its offset, for example with a looser offset row or a tighter CMRR row. We did not run such a case.

Not run
-------

- One seed a mode and engine. The 22 % between O1 and W1 shows that a single seed at 1600 evaluations cannot separate two definitions that differ by less, so a fair ratio needs several seeds or longer runs.
- The pseudo worst case was not held at the four crossings. It meets 60 dB there for both designs (C1, C2).
- No layout or extraction of the baseline beyond B1's bounding box, and no sign-off of it.
- The offset row was not moved to its own pseudo worst case, which the client's method would also do.
