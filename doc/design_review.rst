Design review table
===================

This table follows the findings of the plan's design review, one row each. A row names the failing case, its severity, what was done about it, and the test or run that covers it now. Where nothing covers a finding yet, the row says so and ``signoff/pending`` holds a row for the missing part.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - The closed forms do not describe the servo-held amplifier. Acm/Adm moves by about 0.04 per volt of first-stage imbalance, and eq. 24 misses the tail, sink and bias diode.
     - high
     - The first stage is balanced by matched current densities, and the ``dc`` bench prints the imbalance as balance_mv. A goal holds it within 5 mV at every corner. The tool takes d from the nominal ``cm`` run and sigma_x from a sensitivity run over the four mismatch parameters of all eight transistors (``contra_mode/process.py``, ``contra-mode cmrr``), and prints the closed forms beside them with their ratio.
     - The goal on ``dc.balance_mv`` in ``signoff/bbamp.toml``, judged by ``signoff run`` at seven corners. ``doc/hand_sizing.rst`` compares the closed form (-4.21e-4) with the bench (+3.01e-4 at 2.78 mV of imbalance). The closed forms are in the equation core, checked against a numerical solve of the first stage in ``tests/test_derivation.py``, and ``doc/equation_core.rst`` says where they stop describing bbamp. ``doc/process_cmrr.rst`` compares closed forms, sensitivity, 40 and 400 samples at three corners. ``tests/test_process.py`` holds eq. 16 with gdl against the simulated d on the committed netlist and on one balanced within 0.5 mV, and sigma_x against 40 samples at three corners.
   * - 2
     - The paper's d has the opposite sign to the amplifier's Acm/Adm with vd = INP - INN, so a sign check fails on correct code.
     - high
     - The ``cm`` bench prints the signed real part of Acm/Adm with vd = INP - INN and vc = (INP + INN)/2. The equation core maps the paper's d to bbamp's -d in ``cmrr.amplifier_ratio`` and ``cmrr.paper_d`` only.
     - ``tests/test_benches.py``: a linear amplifier with Acm = -2 reads -2e-4, and with Acm = +1 reads +1e-4. ``tests/test_cmrr.py`` holds the mapping and checks that the diode-side gate in ``contra_mode/netlist.py`` is INN.
   * - 3
     - The servo leaks into the measured ratio: a plain ratio of the two runs reads y + b.
     - high
     - The ``cm`` bench records v(INP), v(INN) and v(OUT) in both runs and solves vout = Adm vd + Acm vc, with the servo corner at 1 mHz. We also found that the servo inductor loads the output: with 1e6 H the amplifier's 230 kOhm output resistance put -3.4e-5 into the imaginary part at tt. That figure is from a cm bench run on an early trial sizing, made while the bench was written, before commit bbddf16 first held it. Neither the run nor the trial sizing was kept. The inductor is now 1e9 H, with the capacitor sized for the same corner, and the imaginary part is printed.
     - ``tests/test_benches.py``: Adm of 1e4 and 1e6 with Acm of 1 read 1e-4 and 1e-6 within 1 %, servo corners of 10 mHz and 1 mHz agree within 1e-6, and a 200 kOhm output resistance leaves the ratio and an imaginary part under 1e-6. The goal on ``cm.cmrr_inv_imag`` (within 1e-5) in ``signoff run``.
   * - 4
     - A 3 dB window on the process CMRR cannot catch a factor of 2 in d.
     - high
     - d is compared with two transfer functions of the follower (same sign, ratio 0.7 to 1.4), sigma_x with the 40-sample sigma inside 0.716 to 1.296 at tt, slow and fast, and the sum with the samples within 3 dB.
     - ``tests/test_process.py``. Five ``[[fault]]`` patches of ``signoff/bbamp.toml`` double, halve and negate d and double and halve sigma_x. ``signoff run`` catches each in CI.
   * - 5
     - Sizing to the limits on the schematic at the three locked corners fails at the crossings and after wiring is added.
     - high
     - The optimiser (``contra_mode/optimise.py``) holds every binding row at the seven corners on the schematic with the wiring capacitance of ``design/wiring.toml`` (20 fF or the last extraction's value on stage1, mirror and OUT), with 65 degrees of phase margin and 2.3 MHz of bandwidth inside it. Its first sizing (run O1, commit cc774a8) had 65.74 degrees at ss_bcs with that wiring and 67.25 degrees after extraction (run S1, commit 22deaf9).
     - ``tests/test_optimise.py``: a candidate just past each margin is infeasible and one just inside is feasible, the constraints cover the seven corners, and the wiring goes into the netlist. The ``loop`` bench at seven corners in ``signoff run``, and the planted fault ``miller_cap``, which run S1 caught at 53.4 degrees at fast on O1's sizing. Renewed for run R7's sizing, it was caught at 50.86 degrees at fast in run S3 (commit 3c83d1a).
   * - 6
     - A 40-sample 3-sigma figure on the limit passes sign-off about half the time.
     - medium
     - The optimiser holds the tool's process CMRR at 62.5 dB or more at tt, slow and fast. Its first sizing (run O1) went through ``make mc SAMPLES=400`` before it was landed: 65.26 dB or more at all seven corners, least at ff_hot_low (run M1 at commit 22deaf9, listed in the Area study, section Runs). The hand sizing's 400-sample figures are in ``doc/process_cmrr.rst`` (runs C and E).
     - The process CMRR row in ``signoff run``, and the planted fault ``tail_length``, which run S1 (commit 22deaf9) caught at 1.294e-3 (57.8 dB) at slow on O1's sizing. Renewed for run R7's sizing, it was caught at 1.344e-3 (57.4 dB) at slow in run S3 (commit 3c83d1a). ``tests/test_optimise.py`` holds the batched d and sigma_x to the one-run-a-step figures within 0.1 %.
   * - 7
     - This machine exports PDK=sky130A, and the kit's start-up file then loads nothing.
     - medium
     - The runner copies the kit's start-up file into each run folder with one thread set after it, starts every ngspice child through spicelib with PDK=ihp-sg13g2, and refuses to start when an OSDI file, the start-up file or a model library is missing.
     - ``tests/test_runner.py``, and in ``tests/test_process.py`` an sg13_lv_nmos of 4 um by 2 um at 0.45 V and 0.6 V draws 18.8 uA with PDK=sky130A in the parent, while an empty PDK_ROOT fails with its reason.
   * - 8
     - A project row under the block's name stops ``signoff run`` with an error.
     - medium
     - Rows for parts of the mission that are not built use the name ``contra_mode``.
     - ``signoff run signoff/bbamp.toml`` in CI reads ``signoff/pending`` whole.
   * - 9
     - The crossings ran only the shortest bench, the ``dc`` operating point, so a layout whose wiring drops the phase margin below 60 degrees at a crossing while the locked corners pass would be signed off. Gain, bandwidth and CMRR were not seen there either. The same case came from the second review of the plan.
     - high
     - The four crossings (ss with bcs passives, ff with wcs passives, ss at -40 C and 1.08 V, ff at 85 C and 1.08 V) are ``[[corner]]`` entries of ``signoff/bbamp.toml``. Every binding row without corners of its own now runs ``dc``, ``loop`` and ``cm`` on the extracted netlist at seven corners in every ``signoff run``. The extraction now includes wire resistance. The Monte Carlo rows keep the specification's corners.
     - ``signoff run signoff/bbamp.toml`` in CI. On O1's layout the least phase margin was 67.25 degrees at ss_bcs (run S1, commit 22deaf9), and on R7's layout it was 68.08 degrees at ss_bcs (run S3, commit 3c83d1a). On the common-centroid layout with guard rings, whose wiring is 180.9 fF against 86.3 fF, it is 64.42 degrees at ss_bcs (run L1 of ``doc/layout.rst``, commit 4c68f22). On the hand sizing's layout, a copy with the nulling resistor at 34 um instead of 30 um kept 70.9 degrees or more at the locked corners and failed the phase margin row with 59.8 degrees at ff_wcs (``signoff run signoff/bbamp.toml --only spec`` on a scratch copy of the working tree that became commit e1f55bc, not kept). ``tests/test_runner.py`` holds the crossings' process, supply, temperature, passives and bias current. The wider sweep outside CI is not built: pending ``contra_mode:wide_sweep``.
   * - 55
     - Count moves polished by a constrained local solver found 450.8 um2 of active area whose layout (on the common-centroid floorplan) was 4004 um2, over the 4000 um2 stretch row, and the optimiser held no box row, so the hand sizing's 7292 um2 passed the binding 6000 um2 unseen.
     - high
     - Every candidate's box, from the layout generator's choice of plan, is held against both area rows as the limits file gives them (``evaluation.box_rows``), and ``--objective box`` ranks by the least box under the same rows (``doc/optimiser.rst``). On the compact floorplan the review's design draws 65.60 um x 42.74 um = 2803.7 um2 (run B4 of ``doc/layout.rst``).
     - ``tests/test_box_rows.py``: the two rows read from the limits file, a stubbed box at 6000.0 and 6000.1 um2 and at 4000.0 and 4000.1 um2, a garbled or missing row, and the committed sizing's box and margins by hand. ``tests/test_layout.py``: the box of every plan of the committed, the hand and the review's sizing equals the GDS that ``contra-mode build --plan`` writes. Runs Q1 to Q4 of ``doc/optimiser.rst`` give each objective's least design with its active area and box.
   * - 56
     - 2500 evaluations ended at 594.8 um2 (seed 1) and 538.7 um2 (seed 17), 10.4 % apart, every NelderMead restart stopped at its budget, and the simplex never changes a whole count, while count moves polished by a constrained solver reached 430.6 um2.
     - high
     - The local phase is COBYQA on the continuous sizes with the counts held and the rows as constraints, started from the best of the GA's leading families, then count moves screened by short polishes and polished in full while one gains (``contra_mode/search.py``, ``doc/optimiser.rst``). The spread is still open: at 1500 evaluations seeds 1, 2 and 3 end at 449.2, 501.0 and 460.0 um2 (pending ``contra_mode:search_spread``).
     - ``tests/test_search.py``: the local phase alone from two starts three count moves from the optimum of a synthetic problem with two whole counts (one start infeasible) reaches its counts and comes within 1 % of its least area, a failed run is never the best of a polish, the better of two moves in both orders, a move just short of the 0.5 % threshold, a move of each kind polished in both orders. Runs CS1 to CS3 and CT1 of ``doc/optimiser.rst`` (commit 431d0e7, and 66e46f3 for today's search): the fourth attempt at the spread, CS3 2.4 % and CS2 11.5 % above CS1, and 449.2 um2 against today's search's 621.5 um2 at the same budget and seed.
   * - 57
     - Run R7's sizing was chosen with the wiring of the first layout (22.63 fF, 6.64 fF and 21.32 fF on stage1, mirror and OUT), and with the common-centroid layout's wiring it misses the optimiser's 65 degrees of phase margin by about 1 degree at fast and ss_bcs.
     - medium
     - The least design of the seeds is built, extracted and ``design/wiring.toml`` refreshed, and the design is polished again from where it stands with that wiring until no wired net moves by more than 10 %. The sizing file's first line names the wiring it was chosen with. The loop took two runs, CW1 and CW2, and CW2's design is ``design/bbamp.toml``.
     - Runs CW1 and CW2 of ``doc/optimiser.rst`` (the wiring of each design's extraction against the wiring it was chosen with, 6.2 % at most for CW2's), and ``signoff run signoff/bbamp.toml`` on CW2's layout. ``tests/test_optimise.py``: the sizing file's first line names the wiring.
   * - 58
     - A pair of 1.83 um fingers, 3 a device, is split into twelve fingers of 0.46 um, 0.55 % over the 0.5 % allowed, so the generator refuses a sizing that the optimiser may choose; an uncaught LayoutError in a pool worker would end the run.
     - high
     - The box is worked out before any simulation, and a candidate that the generator refuses is infeasible with the reason ``layout: ...``, runs nothing, makes no run folder and is never the best. The error of a PCell that differs from its footprint is a LayoutError too, so it is caught the same way.
     - ``tests/test_box_rows.py``: that pair through the evaluation (its reason, no ngspice run, no folder, every constraint failed) and as the start design of an eight-evaluation run, which goes on, never takes it and writes it to the history as infeasible.
   * - 59
     - With a box objective, every choice of the run (``least``, ``Run.best``, ``best_so_far``, ``family_starts``, the restarts and ``make size``'s guard) ranked by active area.
     - high
     - One objective for the run, ``area`` or ``box``, used by every choice, the generation and local search lines and the sizing file's header, and ``make size OBJECTIVE=box`` guards by box.
     - ``tests/test_box_rows.py``: two results whose active area and box rank in opposite orders, in both orders, under each objective, through ``least``, ``best_so_far``, ``Run.best``, the generation line and ``family_starts``; the guard of ``make size`` with the committed and the review's sizing (505.1 um2 with a box of 1579.6 um2 against 450.8 um2 with 2803.7 um2) in both orders under each objective; the header naming the objective.
   * - 60
     - A build with all its plans took about 4 s of CPU against 2.24 s of ngspice a candidate, and in the pool's threads the builds run one at a time.
     - medium
     - The plans' boxes are worked out from the footprints of the kit's PCells, each built once (``contra_mode/layout/footprint.py``), plans that differ only in the capacitor share one arrangement, and only the plans of the least box are drawn by ``contra-mode build``.
     - Runs Q1 and Q2 of ``doc/optimiser.rst``: 0.0411 s and 0.0377 s of wall time a candidate, counted inside the timed runs and printed by ``contra-mode optimise``, against 0.05 s allowed.
   * - 61
     - Five counts, two directions and 60 designs a polish make 600 evaluations a round, so a 1000-evaluation budget held one round, after which the two families of the review still ended 12.1 % apart.
     - high
     - Every neighbour is screened with a polish of 16 designs on a 12-point model, and then one or two screens are polished in full (60 designs), the best move that keeps a finger width and the best of the others, one after another until one gains. The tail and the sink also move together at their ratio. The GA's families are screened the same way and the best two polished and climbed from. ``contra-mode optimise`` prints each phase's budget first and what it spent last.
     - Runs CS1 to CS3 of ``doc/optimiser.rst``: five rounds of count moves each in 1500 evaluations (a round took 158 to 250 evaluations, and CS2's last had no room left for its polish), and the phases' spending that each run printed. ``tests/test_search.py``: the two kinds of move, in both orders.
   * - 62
     - Three seeds alone, today's search beside them, a box seed, ``make size`` rerunning a search with its own budget and seed, the wiring loop and the sign-off came to about 2.2 hours of runs before any code.
     - medium
     - The box rows were the previous issue's work, with short runs (Q1 to Q4 of ``doc/optimiser.rst``). The sizing is adopted from its finished run's ``best.toml`` (the README says how), never rerun by ``make size``. CS1 ran alone, and CS2, CS3, today's search, the box seed and the wiring runs shared the eight cores.
     - The runs of this issue in ``doc/optimiser.rst``: CS1 alone in 562 s, CS2, CS3 and CX1 side by side with the wiring runs CW1 and CW2, and today's search CT1 beside the trial runs. The sizing was adopted from CW2's ``best.toml``.
   * - 63
     - ``contra-mode history`` read a file whose header lacks the optimiser's columns (four columns, one row) and reported 15.0 um2.
     - low
     - ``read_history`` refuses a header without every bookkeeping column that the optimiser writes (evaluation, generation, phase, feasible, area_um2, box_um2, plan, current_ua, fallbacks, reason), with line 1 and the first missing column, and ``contra-mode history`` exits with 2.
     - ``tests/test_box_rows.py``: the four-column file and a file without ``area_um2``, each through ``read_history`` and the command.
   * - 64
     - The common-centroid layout of the committed sizing is 68.62 um x 41.72 um = 2862.8 um2 for 505.1 um2 of active area (5.7 times). About a fifth of its height is track channels between the rows, the space right of the pair tier and above the capacitor is empty, the capacitor and resistor stand in a column of their own, and the wiring doubled, which cost 3.7 degrees of phase margin at ss_bcs.
     - medium
     - Tracks on Metal4 over their own rows, the well between the bias rows and the pair, the resistor in a column right of the pair, the MIM over the rows where its plate covers the least other wiring, and the bias array and each pair unit in as many rows as they need (``doc/layout.rst``). Run R7's sizing, the committed one until run CW2 of ``doc/optimiser.rst``, draws 49.58 um x 31.86 um = 1579.6 um2 (3.1 times its active area) with 33.96 fF on stage1, 22.08 fF on mirror and 34.33 fF on OUT, against L1's 50.96 fF, 36.14 fF and 35.56 fF, and 65.85 degrees of phase margin at ss_bcs.
     - Run N1 of ``doc/layout.rst`` (``signoff run signoff/bbamp.toml`` at commit d658019, SIGNOFF PASS with nine faults caught) and the table of tries there. ``tests/test_layout.py`` holds run R7's sizing within 2000 um2, the box that ``contra-mode build`` prints against the GDS read back for the committed and the hand sizing, every plan's lower bound, the pruned search against the whole, and a sizing at the greatest pair and sink counts within 6000 um2. ``make probe-layout`` (run P1) puts twelve draws around the sizing through DRC, LVS and the ring check, none over 6000 um2.
