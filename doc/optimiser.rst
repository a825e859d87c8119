Optimiser
=========

The optimiser (``contra_mode/optimise.py`` and its modules, ``make optimise EVALS=N SEED=S``) sizes ``bbamp`` for least active area, or with ``--objective box`` (``OBJECTIVE=box``) for least bounding box under the same rows. It runs pymoo's genetic algorithm on the schematic with estimated wiring, then polishes the best designs with COBYQA and moves their whole counts, holds every binding row with a margin at seven corners, and writes the best design to ``best.toml`` in its run folder. ``make size`` runs it and adopts that design as ``design/bbamp.toml`` with its netlist, unless the committed sizing has the smaller area. The layout generator then draws that file, and ``signoff run`` judges the layout after extraction.

The problem
-----------

The objective is the active area as ``Sizing.active_area`` computes it: the gate areas of the eight transistors, the capacitor's plate and the resistor's body.

The sink and the bias diode are counts of the tail's unit device, and the second-stage device is a count of the mirror's fingers, as in the hand sizing. This keeps the first stage balanced over process and temperature, because the second-stage device then runs at the mirror's current density wherever the sink runs at the tail's. The second stage's count is a trim (0.80 to 1.25) times the count that gives it that density, 2 ng_mirror ng_sink / ng_tail, rounded. The trim lets the optimiser correct the sink's extra current from its higher drain voltage. Each role's width, length and finger count follow from 15 variables.

.. list-table::
   :header-rows: 1

   * - variable
     - range
     - step
     - searched on
   * - finger width of the pair, the mirror and the tail's unit
     - 0.15 um to 10 um
     - 0.01 um
     - log scale
   * - length of the pair, the mirror and the tail's unit
     - 0.13 um to 10 um
     - 0.01 um
     - log scale
   * - fingers of the pair, the mirror and the tail
     - 1 to 16
     - 1
     - whole counts
   * - fingers of the sink
     - 1 to 32
     - 1
     - whole counts
   * - fingers of the bias diode
     - 1 to 8
     - 1
     - whole counts
   * - trim of the second stage's fingers
     - 0.80 to 1.25
     - 0.01
     - linear scale
   * - capacitor sides
     - 5 um to 50 um
     - 0.1 um
     - log scale
   * - resistor length (width 0.5 um, as in the start design)
     - 2 um to 80 um
     - 0.1 um
     - log scale

The steps are multiples of the layout's 5 nm grid and of the 10 nm that a finger under 0.3 um needs. The least finger (0.15 um) and the least capacitor side (5 um) are the generator's own, and ``tests/test_optimise.py`` holds them equal to the sizing file's limits.

Each candidate is written as a netlist with 20 fF or the last extraction's capacitance, whichever is larger, from each of stage1, mirror and OUT to VSS. ``make wiring`` reads those three nets from the netlist that ``signoff run`` extracted into ``design/wiring.toml``.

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
     - at most 4.4 mV
     - within 5 mV over 40 samples
     - tt, slow, fast

Both area rows of the specification are held on the layout's bounding box, each at its own limit as the limits file gives it (``evaluation.box_rows`` reads every row on ``bbamp.area_um2``): the binding row at most 6000 um2 and the stretch row at most 4000 um2. The box is the one that ``contra-mode build`` draws for the candidate, so it needs no margin. It is one figure for every corner, and the history and the margin table write it at the place ``layout``.

The offset is held at 4.4 mV for two reasons. The linear estimate reads low against the samples, by 5 % at slow for the sizing of run O1 (4.71 mV against 4.94 mV over 400 samples in run M1, ``make mc SAMPLES=400`` on O1's schematic at commit 22deaf9). A 400-sample 3-sigma figure also scatters by 3.5 % (one sigma). 5 mV / (1.05 x 1.07) is 4.45 mV, rounded down to 4.4 mV.

The seven corners are the three of the specification table and the four crossings of ``signoff/bbamp.toml``. A constraint is the margin divided by the row's scale (its specification limit), so that pymoo's sum of violations weighs the rows alike. A candidate whose run fails, or whose run prints no figure that a row needs, gets a violation of 1000 on every constraint and its reason in the history. Its area is still known and recorded.

One candidate
-------------

A candidate's layout box is worked out first, before any ngspice run, by the layout generator's own choice of plan (``layout.bbamp.least_box``, the function that ``contra-mode build`` draws from). A candidate that the generator refuses, such as a pair of 1.83 um x 3 fingers whose twelve split fingers of 0.46 um give 5.52 um for 5.49 um, is infeasible with the reason ``layout: ...``. It runs no simulation, makes no run folder and is never the best, and the run goes on (``tests/test_box_rows.py``).

The box comes from the footprints of the kit's PCells, not from a drawing (``contra_mode/layout/footprint.py``). A transistor of one and of two fingers is built once for each kind, finger width and length, and a row of n fingers is then one finger and n - 1 pitches wide. The resistor is built at two lengths for each width, and its box grows with its length only. The capacitor's and the tap strip's boxes keep a fixed margin about their sides, read once, and the capacitor's TopMetal1, which the PCell's vias place, is read once for each width across. ``Amplifier.arrange`` and ``Amplifier.frame`` set every place of the plan from these sizes. Plans that differ only in the capacitor share one arrangement of the rows. Plans are framed in the order of a box that none can undercut, until none left can beat the least. The drawing builds the real PCells from the same places, and it refuses a layout where a PCell differs from its footprint or the drawn box from the framed one. ``tests/test_layout.py`` builds every plan of the committed, the hand and the design review's 450.8 um2 sizing with ``contra-mode build --plan`` and reads each GDS back with klayout.db. All 640 boxes equal their framed boxes to the nanometre.

The box's cost is counted inside each run. Each candidate's wall time in ``least_box`` is recorded, and ``contra-mode optimise`` prints the sum and the mean. In runs Q1 to Q4 below, two at a time on the eight cores with four workers each, the mean was 0.0411 s, 0.0377 s, 0.0450 s and 0.0488 s a candidate (7.73 s, 7.39 s, 9.01 s and 9.76 s in all), under the 0.05 s allowed and about 2 % of a candidate's 2.24 s of ngspice CPU. The runs from the hand sizing cost more, because their draws spread wider and so meet more new finger widths and lengths. In a session on a free core at commit 7e0047b (not kept), a design whose finger widths and lengths were seen before cost about 0.009 s. A new one builds about six small PCells and one capacitor of the least height: 0.034 s on average over 59 draws of ``search.initial`` at seed 3 around the hand sizing, and 0.107 s at most.

One candidate at one corner is a single ngspice run (``contra_mode/batch.py``, ``benches/corner.sp``). The deck holds the follower of the ``dc`` and ``loop`` benches and the open-loop amplifier of the ``cm`` and ``psrr`` benches side by side, sharing only ground. Its control section runs the operating point, the loop, the three open-loop runs and, at tt, slow and fast, the 32 sensitivity steps of the tool's process CMRR. Each step is an ``alter`` of both copies, an operating point for the offset and the two open-loop runs. A candidate is seven ngspice processes.

Every ``op`` and every ``ac`` of such a deck solves an operating point, 102 in a deck with steps. Before this change ngspice fell back to gmin stepping on nearly all of them. In trial G1 (the stepped decks of O1's sizing at tt, slow and fast, run from a Python session at 6e8d01f with lines added by hand, a session that was not kept) every one of the 102 operating points at tt used it, and the deck took 3.98 s against 0.57 s with node guesses. The figures also depended on the path that the solver took: at ngspice's default tolerance the deck with guesses gave a process CMRR 0.27 dB lower at tt than the deck without.

Each batched deck now carries two lines before its control section:

- ``.nodeset`` guesses for both copies. OUT, INN and the follower's output start at the common-mode input. IBIAS starts at the gate-source voltage of the bias diode at IBIAS, the tail at the input less that of a pair device at half the tail current (with 0.3 V of source-to-bulk voltage), and the mirror, stage1 and comp nodes at VDD less that of a mirror device at the same current. Each voltage is read off a sweep of diode-connected 1 um devices of the kit at eight lengths, run once a corner and process (``batch.vgs_table``) and interpolated in log current and log length.
- ``.option reltol=1e-06 vntol=1e-10 abstol=1e-12``.

``tests/test_optimise.py`` holds the figures that the rows use (supply current, gain, bandwidth, phase margin, PSRR, d, sigma_x and the 3-sigma offset) at slow to the same deck at a tenfold tighter tolerance within 1e-3 relative, with gains and PSRR compared as ratios, and counts the gmin and source stepping notes of the three stepped decks (none). It also holds the guesses to the solved operating point within 60 mV. The history file gives each candidate's count of operating points that still needed stepping, in the column ``fallbacks``.

Run K1 measured the cost on the free machine, both commits side by side in one session: ``scripts/candidate_cost.py 14 7``, the hand sizing and 13 draws around it at seven corners on 7 workers, with 20 fF of wiring on each net, from a checkout of 6e8d01f (before) and of 436d624 (after).

.. list-table::
   :header-rows: 1

   * - commit
     - ngspice CPU a candidate
     - wall time, 14 candidates
     - decks with an operating point by stepping
   * - 6e8d01f, before
     - 10.72 s
     - 27.8 s
     - 78 of 98 (3588 operating points)
   * - 436d624, after
     - 2.24 s
     - 6.4 s
     - 0 of 98

The search
----------

The search works in its own coordinates: the log of every width, length and capacitor or resistor side, the trim as it is, and the counts as whole numbers. The sizes span two decades, and on a linear scale pymoo's crossover and mutation had moved the small ones in steps far larger than themselves. A repair snaps every vector to the grid of the table above before it is run, so a count stays whole, and a design that was run once is answered from a cache and does not count against the budget.

pymoo's GA spends the first 15 % of the budget, with a population of 40, its default crossover and mutation and duplicates removed. The first generation is the start design and 39 draws around it, each size and count within a factor of three (log-uniform) and the trim within 10 %. The GA is there to find feasible designs of several families. It is a poor descender, and in the trial run A1 below its best after 300 evaluations lay 2.1 times above the run's end.

The local phase spends the rest in three steps:

- **Families.** The best feasible design of each of the GA's families within twice the best area, up to eight, is screened with a short polish of 16 designs. A family is the tail's, the sink's and the bias diode's counts, which set both stages' currents from IBIAS. The two best screens are polished in full, up to 60 designs each.
- **Count moves.** From each of the two polished families in turn, every neighbour of the best design is screened. A neighbour moves one count by one finger up or down, or moves the tail by one finger and the sink with it at their ratio. A move of the pair's or the mirror's count keeps the device's width, so that it changes only the fingers. The better of the best screen of those moves and the best of the others is polished in full (60 designs) and taken if it gains more than 0.5 % on the best, and otherwise the other one is polished and judged the same way. Ranked together in the trial run A1 below, a finger move took one of the two full polishes in every round and both in its last two rounds, since such a move starts from a design as good as the one it leaves. Counts already screened are not screened again. The rounds go on while a move gains and a whole round fits in what is left.
- **Last polish.** The best design is polished with what is left.

A polish is COBYQA (the ``cobyqa`` package, a derivative-free trust-region solver on quadratic models) on the ten continuous sizes with the counts held. Every row at every corner is one of its constraints, as margin over the row's scale, and the objective is the active area (or the box) over the start's. The trust region begins at 0.1 and ends at 0.002 in the search's coordinates. A polish starts again from its best while a restart gains more than 0.5 % and its budget lasts. A screen builds its model from 12 designs, the least that COBYQA takes for ten variables, so that it steps after 12 designs rather than 21. A candidate that fails to run counts as short by a whole row's scale on every constraint, so the solver steps away from it, and it is never the best, which is always picked from the results and never from the solver's own answer.

COBYQA asks for one design at a time. Several polishes therefore run side by side (eight family screens, twelve neighbour screens or two family polishes), each in a thread of its own. Only one of them computes at any time: a round hands the turn to each live polish in order until it asks for a design or ends, and then runs every design asked for at once, every corner of every design spread over the workers. A seed therefore gives the same designs and the same evaluation numbers whatever the timing of the ngspice runs, which ``tests/test_search.py`` checks with delays put into the runs. A design that was run before is answered at once from the cache.

The budget of 1500 evaluations divides as follows: the GA 225, the families up to 248 (eight screens of 16 and two polishes of 60), each round of count moves 252 to 312 (12 screens and one or two full polishes, fewer screens where a count is at its bound or was screened before), and the last polish what is left. ``contra-mode optimise`` prints this plan first and what each phase spent last. Designs answered from the cache take a place in a polish's budget but not in the run's, so a run can end below its budget.

``tests/test_search.py`` checks the search on a synthetic problem of two devices whose mismatch terms fall as one over the root of their gate areas. The process definition holds 3 sqrt(sum s^2) and the pseudo worst case 3 sum \|s\|, and both least areas are known in closed form, 81.0 and 155.9. With a budget of 1500 and seeds 1 to 3, the GA and the local phase must come within 1 % of each, and the process optimum must not lie above the pseudo worst case's. A second synthetic problem gives each device a whole count of fingers of at most 4 um x 2.5 um, each finger with 2 um2 of its own, so that the least area (99.0 um2, at 6 and 3 fingers) is reached only by moving the counts. The local phase alone, started three moves away (at 9 and 3 fingers, and at 4 and 2 fingers, where no polish can hold the row), must reach those counts and come within 1 % of the least area, which the test finds by a scan over every pair of counts up to 12.

NelderMead and Hooke and Jeeves, the local searches before, are gone. On the runs V1 and V2 of the design review (2500 evaluations from the hand sizing, seeds 1 and 17) every NelderMead restart stopped at its budget, and the simplex never changes a count.

The runs
--------

Runs of each objective
~~~~~~~~~~~~~~~~~~~~~~

Four short runs with today's search, 200 evaluations at seed 1 on four workers each, two at a time on the eight cores, at commit 7e0047b with the wiring of ``design/wiring.toml`` (run N1 of ``doc/layout.rst``). Q1 and Q2 start from the committed sizing and Q3 and Q4 from the hand sizing (``contra-mode optimise --evals 200 --seed 1 [--start design/bbamp.toml] --workers 4 [--objective box] --label Q...``).

.. list-table::
   :header-rows: 1

   * - run
     - start
     - objective
     - least design: active area
     - its box (plan)
     - greatest current
     - wall time
     - box's wall time a candidate
   * - Q1
     - committed
     - area
     - 505.1 um2 (the start, evaluation 0)
     - 49.58 um x 31.86 um = 1579.6 um2 (1,2,1,flat,over)
     - 15.40 uA
     - 117 s, 189 evaluations
     - 0.0411 s
   * - Q2
     - committed
     - box
     - 505.1 um2 (the start, evaluation 0)
     - 1579.6 um2 (1,2,1,flat,over)
     - 15.40 uA
     - 121 s, 197 evaluations
     - 0.0377 s
   * - Q3
     - hand
     - area
     - 1288.2 um2 (evaluation 199)
     - 3263.7 um2 (1,3,1,flat,over)
     - 23.27 uA
     - 125 s, 200 evaluations
     - 0.0450 s
   * - Q4
     - hand
     - box
     - 1407.3 um2 (evaluation 190)
     - 3147.9 um2 (1,3,1,flat,over)
     - 22.18 uA
     - 125 s, 200 evaluations
     - 0.0488 s

From the hand sizing the two objectives part after 200 evaluations: the least-area run ends 8.5 % under the box run in active area and 3.7 % over it in box. Q1 and Q2 ran 11 evaluations and 3 evaluations short of 200, when NelderMead's next simplex needed more new designs than were left. In Q3 and Q4 one draw (evaluation 40, ``tests/cases/sizing_resistor_refused.toml``) was refused by the layout generator and counted as infeasible without a simulation: its 56.9 um resistor has no split into equal bars on the 10 nm grid that fits under its short pair tier (a listed miss, ``tests/test_layout.py``).

The search itself is the next issue's work: from the committed sizing neither objective moved in 200 evaluations, since the GA's draws within a factor of three of a design at the edge of the process CMRR and phase margin rows are nearly all infeasible (1 of 40 and 0 of 40 in the first two generations of Q1) and NelderMead's simplex found nothing better within its budget.

Runs for least active area
~~~~~~~~~~~~~~~~~~~~~~~~~~

A seed's run is ``contra-mode optimise --evals N --seed S`` from the hand sizing. Three attempts were made, each with seeds 1, 2 and 3 side by side on the eight cores, three workers each. The goal was a least area within 3 % of the least of the three seeds. A candidate costs about 2.2 s of ngspice CPU (run K1 above). With Python's share and the local search's single candidates, the three runs of attempt 3 kept the eight cores busy for 42 minutes, and 2500 evaluations a seed were chosen to fill about an hour of the machine with the three runs and the work beside them.

.. list-table::
   :header-rows: 1

   * - attempt
     - commit
     - search
     - runs (seeds 1, 2, 3)
     - wall time, 3 workers each
   * - 1
     - 3e5a70e
     - GA 70 %, then NelderMead from the best; first generation within a factor of two
     - R1, R2, R3, 2000 evaluations
     - 2059 s, 2054 s, 2057 s
   * - 2
     - 0361eed
     - GA 60 %, NelderMead from the best of each tail-to-bias ratio within 30 %, up to three; factor of three
     - R4, R5, R6, 2000 evaluations
     - 2003 s, 2004 s, 1992 s
   * - 3
     - e5c7135
     - GA 40 %, NelderMead from up to four ratios within 50 % (the defaults before the count moves)
     - R7, R8, R9, 2500 evaluations
     - 2500 s, 2494 s, 2488 s

Least feasible active area in um2 within the first N evaluations (``contra-mode history FILE --counts ...``). Runs R4 to R6 and R7 to R9 share their first 1000 evaluations, because the GA, its seed and its population are the same and only the local search's share differs. R3 and R6 ended three evaluations short of 2000, when the next simplex needed more new designs than were left.

.. list-table::
   :header-rows: 1

   * - run
     - 200
     - 400
     - 1000
     - 2000
     - 2500
   * - R1
     - 1125.3
     - 928.0
     - 726.6
     - 579.6
     -
   * - R2
     - 1119.7
     - 890.1
     - 601.0
     - 491.4
     -
   * - R3
     - 1026.8
     - 923.8
     - 673.9
     - 567.9 (1997)
     -
   * - R4
     - 1169.8
     - 1030.6
     - 626.1
     - 518.9
     -
   * - R5
     - 1255.4
     - 1004.6
     - 661.7
     - 564.9
     -
   * - R6
     - 1010.5
     - 881.0
     - 564.0
     - 520.4 (1997)
     -
   * - R7
     - 1169.8
     - 1030.6
     - 626.1
     - 539.0
     - 505.1
   * - R8
     - 1255.4
     - 1004.6
     - 661.7
     - 564.7
     - 549.1
   * - R9
     - 1010.5
     - 881.0
     - 564.0
     - 525.2
     - 515.3

The old search (pymoo's GA alone on linear sizes, the offset held at 5 mV, 21.98 fF and 28.43 fF of wiring on stage1 and OUT) gave 1202.0 um2 at 250 evaluations, 992.8 at 500, 769.7 at 1000 and 615.5 at 1600 in run O1, and 545.3 at 2000 when the same run was carried on (run P2 of ``doc/area_study.rst``). Its problem was not quite the same, with a looser offset row but heavier wiring, so the two searches are compared on nearly, not exactly, the same problem.

None of the three attempts met the goal. In attempt 3, R9 ends 2.0 % above R7, within 3 %, but R8 ends 8.7 % above it. All three were still falling at the end of the budget, each with its least design among the last 10 evaluations. The least design of all nine runs is R2's, 491.4 um2, from attempt 1. Every run ended on the offset at slow (within 1 % of the optimiser's 4.4 mV), and all but R3 also on the phase margin at ss_bcs or the process CMRR at slow.

What separates the seeds is mostly the whole counts of the tail, the sink and the bias diode. R7 ended with a tail of 2 fingers, a sink of 9 and a bias diode of 1. R8 ended with 4, 12 and 2, the same tail-to-bias ratio of 2 but a sink-to-bias ratio of 6 instead of 9, and a capacitor of 329 um2 against R7's 298 um2. The simplex can't reach R7's counts from R8's, because three counts would have to change at once. The starts from the best design of each ratio (attempts 2 and 3) let a worse start of another ratio win (R5's third start went from 733.6 um2 to 587.4 um2, past the first start's 622.0 um2), but they do not reach every combination of counts. A search of the counts themselves around the final design, or a GA that keeps several count families alive, is the next thing to try.

Every one of the 19494 candidates of the nine runs was solved with no operating point by gmin or source stepping (the history's ``fallbacks`` column), and none failed to simulate. Two candidates of R5, and the same two in R8, were refused before simulation, because their second stage came out wider than the sizing file's 1000 um; they count as infeasible.

Runs of the converging search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 4 ran the search of commit 431d0e7 at seeds 1, 2 and 3 from the hand sizing, 1500 evaluations each, with the wiring that the compact floorplan gave run R7's sizing (33.96 fF, 22.08 fF and 34.33 fF on stage1, mirror and OUT, run N1 of ``doc/layout.rst``). CS1 ran alone on the eight cores with eight workers. CS2, CS3 and the box run CX1 then shared the eight cores with three, three and two workers, beside the wiring runs CW1 and CW2 on two. Today's search (commit 66e46f3, GA 40 % and NelderMead) ran at seed 1 with the same budget and wiring as run CT1, on four workers beside the trial runs below. The command of each is ``contra-mode optimise --evals 1500 --seed S --workers W`` (``--objective box`` for CX1). The runs were started with the labels S1 to S3, X1 and T1, which their uncommitted ``best.toml`` files carry. This note calls them CS1 to CS3, CX1 and CT1, since S1, S3, T1 and W1 name other runs in these documents.

Least feasible active area in um2 within the first N evaluations (``contra-mode history FILE --counts 200 400 800``), and at the end of each run:

.. list-table::
   :header-rows: 1

   * - run
     - 200
     - 400
     - 800
     - end
     - evaluations, wall time, workers
     - final counts (pair, mirror, tail, sink, bias)
     - box of the final design
   * - CS1
     - 1187.3
     - 629.5
     - 603.7
     - 449.2
     - 1499, 562 s, 8 (alone)
     - 4, 3, 2, 11, 1
     - 1870.2 um2 (2,2,1,flat,over)
   * - CS2
     - 1333.9
     - 651.2
     - 571.4
     - 501.0
     - 1500, 1228 s, 3 (shared)
     - 3, 4, 3, 8, 2
     - 1734.9 um2 (1,1,1,turned,over)
   * - CS3
     - 1024.5
     - 561.9
     - 515.7
     - 460.0
     - 1413, 1158 s, 3 (shared)
     - 2, 3, 1, 6, 1
     - 1835.9 um2 (3,2,1,flat,over)
   * - CT1, today's search
     - 1187.3
     - 942.8
     - 716.4
     - 621.5
     - 1500, 1140 s, 4 (shared)
     - 3, 2, 2, 8, 1
     - 2151.6 um2 (1,3,2,flat,over)

The goal is missed. CS3 ends 2.4 % above CS1, within 3 %, but CS2 ends 11.5 % above it, and the spread stays open in ``signoff/pending`` (``contra_mode:search_spread``). Against attempt 3 the search has moved far: at the same 1500 evaluations today's search ends at 621.5 um2 on seed 1, and the new one at 449.2 um2, 27.7 % less, below every run of attempts 1 to 3 (the least, R2, ended at 491.4 um2 after 2000). CS1 stays within the 20 minutes alone on eight cores with 562 s. CS2 and CS3, on three workers each beside CX1 and the wiring runs, took about twice that, an upper bound on their time alone.

Each run ended on its own family of currents. CS1 polished the family of 2 tail, 9 sink and 1 bias fingers from the GA, the family that the design review's climb from V1 had reached 441.6 um2 in (2 tail, 10 sink), and climbed five rounds to 11 sink fingers. CS2 climbed from the family of 6 tail, 14 sink and 2 bias fingers, and its moves brought the tail to 3 and the sink to 8, with a supply current of 8.43 uA against CS1's 17.79 uA. CS3 ended at a tail of one finger. Of the 15 moves of the bias diode that the three runs screened (each a step of both currents by a third or more), one reached a feasible design, so a run stays near the currents of the family it climbs from. CS1's budget went to the GA (225), the families (180), the count moves (1047) and the last polish (47). In CS2's last round the ten screens used 170 evaluations, one more a screen than planned because COBYQA moves a start that lies on a bound inward, which left 59 for a polish of 60, so no move was polished. The round's check now counts 17 designs a screen. Also after the runs, the last polish starts from the best design of the whole run rather than from the climb's, since in CW1 below the least design came from a polished move that gained less than 0.5 % and was not taken.

The design review's 430.6 um2 (count moves from V2's family on 5771dca) stays the least seen. All three were still gaining at the end: CS1 by 1.2 % in its last round, CS2 by 0.7 % and CS3 by 0.3 % in their last polish.

Trial runs
~~~~~~~~~~

Two settings were tried before commit 431d0e7 from the working tree, not kept, with the same budget, seeds and wiring. They show how much the seeds scatter.

.. list-table::
   :header-rows: 1

   * - runs
     - local phase
     - seeds 1, 2, 3 at the end
   * - CA1 to CA3
     - GA 20 %, three families polished (60 each), both screened moves polished side by side, one climb
     - 483.2, 476.7, 441.4 um2 (9.5 % apart)
   * - CB1 to CB3
     - GA 20 %, eight families screened and two polished, both screened moves polished side by side, a climb from each
     - 448.2, 487.7, 465.6 um2 (8.8 % apart)

CA1 ran on eight workers (560 s, beside CT1 for its last minutes), CA2 and CA3 on four beside CT1, and CB1 to CB3 on three each, three at a time (about 1200 s). Attempt 4 cut the GA to 15 % and polishes the two chosen moves one after another, which left room for a fifth round in CS1.

The box objective
~~~~~~~~~~~~~~~~~

CX1 ran seed 1 with ``--objective box`` at the same budget and wiring as CS1, and every choice of the run ranked by the box.

.. list-table::
   :header-rows: 1

   * - run, objective
     - active area
     - box (plan)
     - greatest supply current
     - counts (pair, mirror, tail, sink, bias)
     - rows within 1 % of their limit
     - evaluations, wall time, workers
   * - CS1, area
     - 449.2 um2
     - 1870.2 um2 (2,2,1,flat,over)
     - 17.79 uA
     - 4, 3, 2, 11, 1
     - phase margin at ss_bcs (+0.007 degrees) and fast (+0.065), offset at slow (+0.004 mV against 4.4 mV), process CMRR at slow (+0.35 dB)
     - 1499, 562 s, 8
   * - CX1, box
     - 812.4 um2
     - 1194.0 um2 (1,3,1,flat,over)
     - 13.71 uA
     - 1, 1, 2, 8, 1
     - phase margin at fast (+0.021 degrees), unity-gain bandwidth at slow (+0.0067 MHz), offset at slow (+0.006 mV), process CMRR at slow (+0.58 dB)
     - 1494, 1839 s, 2

The box run ends with 36.2 % less box and 80.9 % more active area. It keeps the pair and the mirror to one finger each, so every device row is short, and pays for it in gate area. Its least box in the first 200, 400 and 800 evaluations was 2911.0, 1703.5 and 1280.0 um2 (CS1's designs, ranked by box, gave 2911.0, 1664.7 and 1624.5 um2). The layout's box is a step function of the sizes, since a plan changes at a whole row, so the polish sees flat steps. The box run's own spread over seeds was not measured.

The wiring of the least design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CS1's design, 449.2 um2, is the least of the three seeds. It was built and extracted (``make build``, ``signoff run signoff/bbamp.toml --only pex`` and ``make wiring``), and its wiring was far from the wiring it was chosen with, so it was polished again from where it stands with the new wiring: ``contra-mode optimise --evals 400 --seed 1 --start FILE --population 1 --local 1 --workers 2``, where the start is the previous run's ``best.toml``. With a population of one the GA runs the start alone, and the local phase polishes it, moves its counts and polishes it last. Each run's wiring was committed before it ran.

.. list-table::
   :header-rows: 1

   * - run
     - commit, wiring it ran with (stage1, mirror, OUT)
     - design
     - wiring of that design's extraction
   * - CS1
     - 431d0e7, 33.96, 22.08, 34.33 fF
     - 449.2 um2, box 1870.2 um2 (2,2,1,flat,over)
     - 44.53, 25.56, 42.26 fF (+31.1 %, +15.8 %, +23.1 %)
   * - CW1
     - acdd23e, 44.53, 25.56, 42.26 fF
     - 451.5 um2, box 1719.1 um2 (1,1,1,flat,over); 395 evaluations, 477 s, 2 workers
     - 57.38, 40.11, 39.97 fF (+28.9 %, +56.9 %, -5.4 %)
   * - CW2
     - d2d681d, 57.38, 40.11, 39.97 fF
     - 456.7 um2, box 1675.0 um2 (1,1,1,flat,over); 383 evaluations, 450 s, 2 workers
     - 60.93, 41.95, 43.50 fF (+6.2 %, +4.6 %, +8.8 %)

With the wiring of its own extraction CS1's design missed the optimiser's 65 degrees of phase margin by 0.74 degrees at fast and 0.69 degrees at ss_bcs, and CW1 made it feasible again for 2.3 um2. CW1's design missed by 1.11 degrees at fast with its own extraction's wiring. CW1's design moved the pair to five fingers, the generator's least box for it put the second stage in a single long row (plan 1,1,1), and the mirror net's wiring rose by 57 %. CW2 held that wiring for 5.2 um2 more, and no wired net of its design moved by more than 10 %, so the loop ended there. CW2's ``best.toml`` is ``design/bbamp.toml`` and its extraction's wiring ``design/wiring.toml``. CW1 and CW2 ran beside CS2, CS3 and CX1.

The signed-off sizing
~~~~~~~~~~~~~~~~~~~~

CW2's design (pair 5 fingers of 4.48 um x 1.71 um, mirror 4 of 3.37 um x 0.47 um, second stage 45, tail 2, sink 11 and bias diode 1 of 0.42 um x 2.25 um, capacitor 24.7 um x 10.5 um, resistor 47.2 um) draws 79.84 um x 20.98 um = 1675.0 um2. ``signoff run signoff/bbamp.toml`` on it (run CN1, on the working tree that became the commit adopting it) gave SIGNOFF PASS with all nine faults caught. The sizing faults were renewed for it: the tail shortened from 2.25 um to 1.65 um was caught at 1.178e-3 (58.6 dB) of process CMRR at slow, and the capacitor cut from 10.5 um to 7.1 um at 46.6 degrees of phase margin at fast. The figures of the extracted layout at its worst corner:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - CN1
   * - supply current
     - at most 40 uA
     - 17.55 uA at ff_hot_low
   * - DC gain
     - at least 60 dB
     - 65.66 dB at ff_hot_low
   * - unity-gain bandwidth
     - at least 2 MHz
     - 6.31 MHz at slow
   * - phase margin
     - at least 60 degrees
     - 61.23 degrees at ff_wcs, INP from an ideal source
   * - process CMRR (40 samples)
     - at least 60 dB
     - 64.1 dB (6.223e-4) at slow
   * - 3-sigma offset (40 samples, stretch)
     - at most 5 mV
     - 4.55 mV at tt
   * - PSRR (stretch)
     - at least 50 dB
     - 73.54 dB at slow
   * - bounding box
     - at most 6000 um2 (stretch 4000 um2)
     - 1675.0 um2

The Monte Carlo with 400 samples, seeds 1 to 400, on the schematic at the seven corners (run CM1, ``make mc SAMPLES=400``) and on CN1's extracted netlist at tt, slow and fast (run CM2, ``contra-mode mc --samples 400 --netlist ... --corner tt --corner slow --corner fast``), both on the same working tree:

.. list-table::
   :header-rows: 1

   * - corner
     - CM1 process CMRR
     - CM1 3-sigma offset
     - CM2 process CMRR
     - CM2 3-sigma offset
   * - tt
     - 66.38 dB
     - 4.63 mV
     - 67.19 dB
     - 4.51 mV
   * - slow
     - 63.41 dB
     - 4.71 mV
     - 64.14 dB
     - 4.54 mV
   * - fast
     - 69.84 dB
     - 4.52 mV
     - 70.62 dB
     - 4.44 mV
   * - ss_bcs
     - 63.41 dB
     - 4.71 mV
     -
     -
   * - ff_wcs
     - 69.84 dB
     - 4.52 mV
     -
     -
   * - ss_cold
     - 67.96 dB
     - 4.75 mV
     -
     -
   * - ff_hot_low
     - 63.57 dB
     - 4.62 mV
     -
     -

Every corner holds 62.5 dB or more and a 3-sigma offset of 5 mV or less. The least process CMRR is 63.41 dB at slow on the schematic, 0.91 dB above the optimiser's row, where the tool's linear figure was 63.47 dB. The greatest offset is 4.75 mV at ss_cold, where the optimiser does not hold it (it holds 4.4 mV at tt, slow and fast). ss_bcs and ff_wcs differ from slow and fast only in the corner of the resistor and the capacitor, which the low-frequency ``cm`` figures do not see, so they repeat them.

The chosen design
-----------------

Evaluation 2494 of run R7 has the least active area of attempt 3, 505.1 um2, and was ``design/bbamp.toml`` until run CW2 above replaced it. Its trim is 1.06, so the second stage has round(1.06 x 2 x 2 x 9 / 2) = 19 fingers. Beside it are the hand sizing, the start design, and run O1's design, the cell before this one.

.. list-table::
   :header-rows: 1

   * - role
     - hand sizing, W / L (um), fingers
     - run O1
     - run R7
   * - pair (XM1, XM2)
     - 16 / 8, 2
     - 10.66 / 6.05, 2
     - 14.64 / 2.35, 2
   * - mirror (XM3, XM4)
     - 10 / 1, 2
     - 5.59 / 0.9, 1
     - 9.74 / 0.7, 2
   * - tail (XM5)
     - 16 / 8, 4
     - 0.66 / 6.67, 2
     - 2.02 / 2.98, 2
   * - second stage (XM6)
     - 60 / 1, 12
     - 55.9 / 0.9, 10
     - 92.53 / 0.7, 19
   * - sink (XM7)
     - 48 / 8, 12
     - 3.3 / 6.67, 10
     - 9.09 / 2.98, 9
   * - bias diode (XM8)
     - 4 / 8, 1
     - 0.33 / 6.67, 1
     - 1.01 / 2.98, 1
   * - Miller capacitor (XC1)
     - 26 x 26
     - 27.1 x 14.0
     - 22.6 x 13.2
   * - nulling resistor (XR1)
     - 0.5 x 30
     - 0.5 x 36.2
     - 0.5 x 46.8
   * - active area
     - 1571.0 um2
     - 615.5 um2
     - 505.1 um2

Against O1 the pair and the tail are shorter and wider. The capacitor is 298 um2 instead of 379 um2, and it carries most of the saving. The tail still carries 2 uA and the sink 9 uA.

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
     - +27.3
     - +29.8
     - +24.6
     - +29.8
     - +24.6
     - +29.9
     - +24.6
   * - DC gain (at least 61 dB)
     - +6.43
     - +3.17
     - +9.78
     - +3.17
     - +9.78
     - +6.82
     - +3.52
   * - unity-gain bandwidth (at least 2.3 MHz)
     - +7.03
     - +3.27
     - +14.6
     - +3.97
     - +17.3
     - +6.95
     - +7.03
   * - phase margin (at least 65 deg)
     - +9.29
     - +11.4
     - +1.47
     - +1.29
     - +3.87
     - +10.3
     - +8.57
   * - balance (within 5 mV)
     - +4.46
     - +4.7
     - +4.16
     - +4.7
     - +4.16
     - +3.43
     - +3.06
   * - PSRR (at least 50 dB)
     - +31.3
     - +27.3
     - +35
     - +27.3
     - +35
     - +25.3
     - +30.8
   * - process CMRR (at least 62.5 dB)
     - +2.93
     - +0.0972
     - +6.07
     -
     -
     -
     -
   * - 3-sigma offset (at most 4.4 mV)
     - +0.0964
     - +0.0243
     - +0.213
     -
     -
     -
     -

The process CMRR and the offset bind at slow.

After extraction
----------------

The layout of commit 3c83d1a, the first layout, is 55.08 um x 27.61 um (1520.8 um2). The common-centroid layout that replaced it is described in ``doc/layout.rst``. ``signoff run signoff/bbamp.toml`` on it (run S3) gave SIGNOFF PASS with 86.29 fF and 172 resistors of wiring, and caught all eight planted faults. It reports the least figure of each row over the corners that the row runs at, on the extracted netlist:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - hand sizing (``signoff run`` at d44c5c9 on the layout of 4b87908)
     - run O1 (run S1, commit 22deaf9)
     - run R7 (run S3, commit 3c83d1a)
   * - supply current
     - at most 40 uA
     - 21.81 uA at ff_hot_low
     - 15.64 uA at fast
     - 15.36 uA at ff_hot_low
   * - DC gain
     - at least 60 dB
     - 65.40 dB at ff_hot_low
     - 69.77 dB at ff_hot_low
     - 64.13 dB at slow
   * - unity-gain bandwidth
     - at least 2 MHz
     - 3.69 MHz at slow
     - 3.49 MHz at slow
     - 5.56 MHz at slow
   * - phase margin
     - at least 60 deg
     - 67.87 deg at ss_bcs
     - 67.25 deg at ss_bcs
     - 68.08 deg at ss_bcs
   * - process CMRR, 40 samples
     - within +/-1e-3
     - 4.35e-4 (67.2 dB) at slow
     - 5.12e-4 (65.8 dB) at slow
     - 7.57e-4 (62.4 dB) at slow
   * - area, bounding box
     - at most 6000 um2 (stretch 4000 um2)
     - 3259.6 um2
     - 1696.0 um2
     - 1520.8 um2
   * - 3-sigma offset, 40 samples (stretch)
     - within +/-5 mV
     - -4.35 mV at tt
     - +4.21 mV at tt
     - -4.60 mV at tt
   * - PSRR (stretch)
     - at least 50 dB
     - 72.21 dB at slow
     - 74.45 dB at ff_hot_low
     - 74.86 dB at ss_cold
   * - first-stage balance (goal)
     - within +/-5 mV
     - -4.57 mV at ss_cold
     - -1.85 mV at ss_cold
     - -1.81 mV at ss_cold
   * - input noise at 1 kHz, tt (stretch, no limit)
     -
     - 356.7 nV/rtHz
     - 454.6 nV/rtHz
     - 365.6 nV/rtHz

The active area fell by 18 % from O1's and the bounding box by 10 %. The process CMRR over 40 samples is 62.4 dB at slow, 2.4 dB above the specification. The optimiser holds the tool's figure at 62.5 dB (62.60 dB at slow on the schematic). The 400-sample runs below give 62.56 dB on the schematic and 62.71 dB on the extracted netlist at slow, and a 40-sample figure scatters by about 0.3 dB at one sigma.

400-sample Monte Carlo
----------------------

Run M4 is ``contra-mode mc --samples 400`` on the schematic netlist of commit 3c83d1a at the seven corners, seeds 1 to 400 (``make mc SAMPLES=400`` with its own run folder). The commit of the tool that ran M4 and M5 was not recorded; their figures entered the notes at commit 7ccd780. Run M5 is the same Monte Carlo on the netlist that run S3 extracted, at tt, slow and fast (``contra-mode mc --samples 400 --netlist ... --corner tt --corner slow --corner fast``). The tool's column is ``contra-mode cmrr`` on the schematic, as M4 printed it.

.. list-table::
   :header-rows: 1

   * - corner
     - process CMRR, M4 schematic
     - tool, schematic
     - process CMRR, M5 extracted
     - 3-sigma offset, M4 (mV)
     - 3-sigma offset, M5 (mV)
   * - tt
     - 65.37 dB
     - 65.43 dB
     - 65.59 dB
     - 4.43
     - 4.50
   * - slow
     - 62.56 dB
     - 62.60 dB
     - 62.71 dB
     - 4.52
     - 4.57
   * - fast
     - 68.48 dB
     - 68.57 dB
     - 68.77 dB
     - 4.30
     - 4.38
   * - ss_bcs
     - 62.56 dB
     - 62.60 dB
     -
     - 4.52
     -
   * - ff_wcs
     - 68.48 dB
     - 68.57 dB
     -
     - 4.30
     -
   * - ss_cold
     - 66.88 dB
     - 66.95 dB
     -
     - 4.52
     -
   * - ff_hot_low
     - 62.81 dB
     - 62.85 dB
     -
     - 4.39
     -

Every corner holds 62.5 dB or more in 400 samples, on the schematic and after extraction, so the sizing was landed. The margin at slow is thin (0.06 dB on the schematic), because the process CMRR binds there. ff_hot_low, where the optimiser does not hold the process CMRR, reads 62.81 dB.

The offset now has room. Its 400-sample figure is at most 4.57 mV (slow, extracted), against 5.003 mV for O1's sizing, where the optimiser held the linear estimate at 5 mV. That figure is from run M2, ``contra-mode mc --samples 400`` on the netlist that run S1 extracted from the layout of commit 22deaf9, at tt, slow, fast and ff_hot_low. The commit that M2 ran at was not recorded and its output was not kept. Its figures entered the notes at commit 1d1896b. The linear estimate at slow was 4.376 mV here (4.4 mV less the run's margin of 0.024 mV), 3.2 % under M4's 4.52 mV and 4.3 % under M5's 4.57 mV, the same shortfall as before, which the 4.4 mV now covers. ``contra_mode:offset_margin`` is gone from ``signoff/pending``.

Wiring
------

Runs R1 to R9 used ``design/wiring.toml`` from the extraction of O1's layout (run S1): 18.59 fF on stage1, 6.58 fF on mirror and 18.14 fF on OUT, so 20 fF on each after the floor. The extraction of R7's layout (run S3, ``make wiring``) gives 22.63 fF, 6.64 fF and 21.32 fF. stage1 moved by 22 % and OUT by 18 %, 13 % and 7 % after the floor, so ``design/wiring.toml`` now holds the new values and seed 1 was run again with them.

Run R10 is ``contra-mode optimise --evals 2500 --seed 1 --workers 6`` at commit 3c83d1a, R7's command with the new wiring. The result changed. The first generation is the same, but the figures move with the wiring, so the GA took another path from the second generation on. R10 ended at 560.7 um2 (1527 s on 6 workers), in the family of a tail of 3 fingers, 11 % above R7, a spread like that between the seeds. R7's design itself still meets every row of the optimiser with the new wiring (run X3, one evaluation at the seven corners with the wiring of commit 3c83d1a, at a commit that was not recorded): its phase margin at ss_bcs falls from +1.29 to +1.17 degrees over the 65-degree limit and no other margin moves by more than 0.16. R7's design stays the cell.

The common-centroid layout of Release 3 (``doc/layout.rst``, run L1 at commit 4c68f22) gives 50.96 fF on stage1, 36.14 fF on mirror and 35.56 fF on OUT, and ``design/wiring.toml`` holds these since that commit. Since the compact floorplan it held 33.96 fF, 22.08 fF and 34.33 fF (run N1 of ``doc/layout.rst``), and since run CW2 it holds the extraction of CW2's layout, 60.93 fF, 41.95 fF and 43.50 fF (the wiring runs above). With them R7's design misses the optimiser's 65-degree internal margin by 1.05 degrees at fast and 0.88 degrees at ss_bcs, and meets every other row (run X4, ``contra-mode optimise --evals 1 --seed 1 --start design/bbamp.toml --population 1 --local 0`` at commit 4c68f22). The specification's 60 degrees holds on the extracted netlist, with 64.42 degrees at ss_bcs, so R7's design stays the cell. The compact floorplan that followed (``doc/layout.rst``, run N1 at commit d658019) gives 33.96 fF on stage1, 22.08 fF on mirror and 34.33 fF on OUT, with 65.85 degrees at ss_bcs, and ``design/wiring.toml`` holds these since. No optimiser run has used either wiring yet.

Planted faults
--------------

Two faults patch ``design/bbamp.toml`` in a copy, where ``make build`` rebuilds the netlist and the layout and ``signoff run`` judges the copy. Each patch says in its first lines that it is a deliberate test bug, and each must be renewed when the sizing changes. Both were renewed for run R7's sizing from short sweeps on the schematic without wiring, one sizing at a point (the batched corner run of ``contra_mode/batch.py``, with steps at slow for the tail, without steps at the seven corners for the capacitor). Those sweeps were run before commit 3c83d1a, which renewed the patches, and were not kept.

For CW2's sizing both were renewed at one point each, on a copy of ``design/bbamp.toml`` built with ``contra-mode build --sizing COPY --netlist FILE --no-layout``. The tail at 1.65 um instead of 2.25 um gives 57.59 dB of tool's process CMRR at slow (``contra-mode cmrr``), and the capacitor at 7.1 um instead of 10.5 um gives 54.20 degrees of phase margin at fast on the schematic without wiring (``contra-mode bench loop``), against 70.71 degrees for the sizing. Run CN1 caught them at 58.6 dB and 46.6 degrees on the extracted layout. The sweeps below are those of run R7's sizing.

We ran both sweeps again at commit fcc29ff on 2 cores with the tool's commands, each point a copy of ``design/bbamp.toml`` with the one length changed and built by ``contra-mode build --sizing COPY --netlist FILE --no-layout``:

- Q1: ``contra-mode cmrr --corner slow`` and ``contra-mode bench dc --corner slow`` on each tail length, 30 s for the five points.
- Q2: ``contra-mode bench loop`` at the seven corners on each capacitor length, 11 s for the five points.

Q1 and Q2 give every figure of the two tables below to the digits shown.

.. list-table::
   :header-rows: 1

   * - tail length (um)
     - tool's process CMRR at slow
     - balance at slow (mV)
   * - 2.98 (the sizing)
     - 62.60 dB
     - +0.30
   * - 2.5
     - 59.27 dB
     - +5.56
   * - 2.2
     - 57.47 dB
     - +9.31
   * - 2.0
     - 56.34 dB
     - +12.04
   * - 1.5
     - 53.66 dB
     - +19.86

``tests/faults/tail_length.patch`` sets 2.2 um, 2.5 dB under 60 dB on the schematic, so that the 40-sample scatter cannot hide it. Run S3 caught it with 1.344e-3 (57.4 dB) at slow.

.. list-table::
   :header-rows: 1

   * - capacitor length (um, width 22.6 um)
     - least phase margin on the schematic
   * - 13.2 (the sizing)
     - 68.4 deg at ss_bcs
   * - 11.0
     - 60.0 deg at fast
   * - 10.0
     - 55.6 deg at fast
   * - 9.0
     - 50.8 deg at fast
   * - 8.0
     - 45.7 deg at fast

``tests/faults/miller_cap.patch`` sets 9.0 um. Run S3 caught it with 50.86 degrees at fast, five corners under 60 degrees.

Other modes
-----------

``contra-mode optimise --pareto`` (``make pareto``) adds the greatest supply current over the corners as a second objective and runs NSGA-II, in the same coordinates, from the same start, without the local search. It writes the feasible non-dominated designs to ``build/optimise/pareto/front.csv`` and prints the least-area and least-current ones. Run P1 (``make pareto EVALS=200 SEED=1`` at commit 22deaf9, the old search) found 55 feasible candidates and a front of 3 designs, from 1100.9 um2 at 16.39 uA to 1352.7 um2 at 11.76 uA. It has not been run with the repaired search.

``make optimise MODE=worstcase`` is the baseline, with the pseudo worst case of the paper's Sec. II (60 dB) in place of the process CMRR row, and ``make optimise ENGINE=optuna`` solves the same problem with Optuna's TPE sampler. ``doc/area_study.rst`` compares them with run O1 of the old search. Since the repaired search runs the GA and the local search in the worst-case mode as well, the baseline should be sized again with it before the two definitions are compared; that study was not repeated here.

The evaluation function is the same on a Dask cluster: ``pymoo.parallelization.dask.DaskParallelization`` with a ``dask.distributed`` client takes the place of the local thread pool. The local pool spreads every corner of every candidate of a batch over its threads, and a cluster takes one whole candidate a worker. ``tests/test_optimise.py`` starts a ``LocalCluster`` of two single-thread workers and gets the same margins, areas and reasons for four candidates as the local pool.

Tests
-----

``tests/test_optimise.py`` holds the margins (a candidate 0.1 uA, 0.1 dB, 0.01 MHz, 0.1 degree or 0.1 mV past each limit is infeasible and one just inside feasible, at a corner of each kind), the choice of the worst margin, the least area, the least current and the front in both orders, the objective of the hand sizing against its area by hand (1571 um2), the refusal of a garbled vector, a zero budget and an unknown option, a failed run and a missing figure as reasons, two runs with the same seed giving the same candidates, the history file with its global rows and the local phase's, the wiring file and its sum by hand, the batched run against the benches, the one-run-a-step sensitivity and a tenfold tighter tolerance, the count of operating points by stepping, the node guesses against the solved operating point and a hand-drawn sweep, and a device sweep that writes no output.

``tests/test_search.py`` holds the search on the synthetic problem: the known optima within 1 % for seeds 1 to 3 in both definitions, the process optimum not above the pseudo worst case's, convergence before a large budget, a failed run that is infeasible and never the best in the whole search and in a polish alone, the counted optimum from two starts three moves away, the neighbours of a design, the better of two moves in both orders and a move just short of the threshold, the numbering of the solvers' designs with delays put into the runs, an error in one solver, the grid steps of the log coordinates and the counts, the cache, the best design in both orders (a design 1e-9 past its limit is never chosen), and the starts of the families in both orders and at the edge of their reach.
