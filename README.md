# contra-mode

contra-mode sizes the baseband amplifier of an always-on wake-up receiver on IHP SG13G2 at 1.2 V for least area. Its common-mode rejection is judged as a process figure, the CMRR that holds for a process rather than for one sample ("Analysis of Random Common-Mode Rejection Ratio in Op-Amps", Sec. IV).

The first block is `bbamp`, a two-stage Miller amplifier. Its sizing file `design/bbamp.toml` drives the netlist `cells/bbamp.spice` and the layout. The optimiser made that file, starting from the hand sizing in `design/bbamp_hand.toml`: a run of 1500 evaluations, then two runs that polish its design again with the wiring of its own extraction (runs CS1, CW1 and CW2 of `doc/optimiser.rst`), and the last run's `best.toml` was adopted. The baseline sizing `design/bbamp_worstcase.toml` (`cells/bbamp_worstcase.spice`) is the same optimiser holding the pseudo worst case CMRR instead of the process CMRR, and `doc/area_study.rst` compares the two.

## Set-up on a fresh machine

The project needs Python 3.11 or newer, ngspice, KLayout, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. Each `make` target first installs the Python packages it needs into `.venv` from PyPI: klayout, numpy, scipy, spicelib (it starts the ngspice runs), sympy, psutil (the kit's PCell library asks for it), pymoo (the optimiser's GA), cobyqa (its local solver), optuna (its second engine, with alembic, SQLAlchemy, colorlog, tqdm and PyYAML, which optuna itself needs), distributed (Dask, for evaluating candidates on a cluster) and pytest.

Any `python3` from 3.11 on serves. `make` builds `.venv` with the first `python3` on PATH, or with `make PYTHON=...`. The whole of `.ci/run` has passed with the distribution's Python 3.13 (PATH cut to the system folders) and with Python 3.11, on fresh clones of commit 56e953c (about 6 minutes, the two runs side by side on 8 cores). Where the distribution's `python3` can't make a venv, `.ci/run` installs python3-venv first.

```
make        # netlist and GDS from design/bbamp.toml and from the baseline's sizing, the device tables, the layout sizes and the process CMRR at seven corners
make test   # the tests
```

`make signoff` runs `signoff run signoff/bbamp.toml`, the whole sign-off of the built layout. Only a last line of `SIGNOFF PASS` is signed off. What is not met yet is listed in `signoff/pending`, with its figure.

The sign-off also plants each fault listed in `signoff/bbamp.toml` in a copy of the project and expects the named test to catch it. The first is the sign of |d| flipped in the process CMRR, which `make test-core` (the equation core's tests) must report. Five more double, halve and negate the tool's d and double and halve its sigma_x, and `make test-process` must report each against a second simulation or the Monte Carlo. Two shorten the tail and shrink the Miller capacitor in the sizing, and the extracted layout must fail the process CMRR and the phase margin rows. The last deletes the substrate guard ring from the layout generator, and `make check-layout` must report it.

`make check-layout` builds the layouts of the committed, the baseline's and the hand sizing and runs the project's own layout check on them. The kit's DRC deck does not ask for guard rings, so this check does: the substrate ring of p+ taps must be closed, on VSS and around every device, and the n-well ring of n+ taps closed, on VDD and around every PMOS device. It prints each layout's bounding box, every gap, the ring's net and the least distance from a device to its ring. `doc/layout.rst` describes the floorplan and the plans that the generator chooses among.

The layout is extracted with wire resistance and capacitance. Every binding row without corners of its own is held at seven corners: the three of the specification table and four crossings defined in `signoff/bbamp.toml` (ss with bcs passives, ff with wcs passives, ss at -40 C and 1.08 V, ff at 85 C and 1.08 V). The loop rows are measured in the unity-gain follower with INP driven from an ideal voltage source. A resistive source at INP lowers the phase margin, and some tens of kilohms fail the 60 degrees at ff_wcs and fast. The Monte Carlo rows run at the corners that the specification names.

## Commands

`make` installs the command `contra-mode` into `.venv/bin`, so the commands below give its path (or run `. .venv/bin/activate` first and drop the path). Every command checks its inputs, its corners and the folders it writes before its first run, and refuses a bad one with a single line and exit 2.

| command | what it does |
|---|---|
| `.venv/bin/contra-mode build` | writes the netlist and the GDS, prints the device table and the layout size |
| `.venv/bin/contra-mode build --plans` | the same, and first the box of every plan of the layout, least first (`--plan 1,2,1,turned,over` draws that plan instead of the least; `doc/layout.rst` says what the fields mean) |
| `.venv/bin/contra-mode bench dc loop cm --corner tt` | runs benches on the schematic at the corners of the sign-off configuration (all seven without `--corner`) |
| `.venv/bin/contra-mode op --corner slow` | prints every transistor's operating point in the follower |
| `.venv/bin/contra-mode cmrr --terms 3` | the tool's process CMRR at each corner, d from the nominal `cm` bench and sigma_x from a sensitivity run, with the paper's closed forms beside them (`make cmrr`). It also prints the pseudo worst case from the same steps and Acm/Adm simulated with every variable at 3 sigma at once. It moves each transistor of the schematic, so it refuses an extracted netlist |
| `.venv/bin/contra-mode mc --samples 40` | Monte Carlo with the kit's mismatch models at each corner, seeds 1 to N: d, sigma, process CMRR, 3-sigma offset and a histogram of c against eq. 32 (`make mc SAMPLES=N`) |
| `make mc NETLIST=build/signoff/bbamp/netlists/bbamp.spice` | the same Monte Carlo on the netlist that `signoff run` extracted, with the tool's figures taken from the schematic `cells/bbamp.spice` (`--schematic` names another) |
| `make optimise EVALS=N SEED=S` | the optimiser: least active area at seven corners on the schematic with wiring capacitance and the layout's bounding box held against both area rows, N evaluations with seed S, every core busy. `OBJECTIVE=box` (`--objective box`) ranks by the least bounding box under the same rows instead. pymoo's GA takes 20 % of the budget. COBYQA then polishes the continuous sizes of the best design of each of the GA's leading families, the whole counts move one finger at a time while a move gains, and the best is polished last (`doc/optimiser.rst`; `.venv/bin/contra-mode optimise --local 0` for the GA alone, `--label R1` names the run in the sizing file's first line). It writes the best design to `build/optimise/area/best.toml` and its history to `build/optimise/area/history.csv`, and leaves the committed sizing alone |
| `make size EVALS=N SEED=S` | the same run, and then the new sizing is adopted: it replaces `design/bbamp.toml` and `cells/bbamp.spice` is written from it. A sizing of larger area (of larger box with `OBJECTIVE=box`) than the committed one is not adopted (`.venv/bin/contra-mode optimise ... --out design/bbamp.toml --allow-larger` adopts it anyway). A finished run is adopted by copying its `best.toml` over `design/bbamp.toml` and running `make netlist` |
| `make optimise MODE=worstcase` | the baseline: the CMRR row is the pseudo worst case (every mismatch variable at 3 sigma in the adverse direction) at 60 dB, every other row as above, in `build/optimise/worstcase/`. `make size MODE=worstcase` adopts it into `design/bbamp_worstcase.toml` and `cells/bbamp_worstcase.spice`, and `make baseline` builds its GDS |
| `make optimise ENGINE=optuna` | the same problem with Optuna's TPE sampler and its constraints, on the same evaluation, start population and seed. It writes `best.toml` beside its history in `build/optimise/area_optuna/` |
| `.venv/bin/contra-mode history FILE --counts 250 500` | the least feasible area (`--objective box`: box) within the first N evaluations of an optimiser run's history; a file without the optimiser's columns is refused |
| `make pareto EVALS=N SEED=S` | the same with supply current as a second objective; the front goes to `build/optimise/pareto/front.csv` |
| `make check-layout` | builds the three layouts, prints their boxes and checks their guard rings (`.venv/bin/python -m contra_mode.layout.rules GDS ...` for any other layout) |
| `make probe-layout` | twelve sizings drawn around the committed one, each built and put through `signoff run --only drc,lvs` and the ring check, with its box against its active area (outside CI, about half a minute on 8 cores) |
| `make wiring` | reads the wiring capacitance of stage1, mirror and OUT from the last extraction into `design/wiring.toml`, which the optimiser uses (20 fF where it is less) |
| `PYTHONPATH=. .venv/bin/python scripts/candidate_cost.py 14 7 build/cost` | the CPU time of one optimiser candidate (the hand sizing and 13 draws around it, each at seven corners, on 7 workers); run from two checkouts to compare commits |
| `.venv/bin/contra-mode paper` | the paper's Tables 2 and 3 from the equation core, with a fixed-seed draw (`--derivation` adds the sympy solve of the first stage) |
| `signoff sim signoff/bbamp.toml cm --schematic` | one bench with mismatch samples, through the sign-off command |

Outside sign-off the runner loads the kit's models for the corner itself, copies the kit's `.spiceinit` into each run folder with one thread set after it, and starts every ngspice run through spicelib with `PDK=ihp-sg13g2`, since this machine exports another kit's name. Runs are spread over every core, one run folder each.

## Layout of the repository

| folder | contents |
|---|---|
| `contra_mode/` | the Python package: equation core and derivation, sizing, netlist, runner, benches, the batched corner run, optimiser, layout |
| `design/` | sizing files |
| `cells/` | generated netlists, the LVS reference |
| `benches/` | ngspice decks `dc`, `loop`, `cm`, `psrr`, `noise` |
| `signoff/` | sign-off configuration, the copied specification table, the pending list |
| `tests/` | pytest; `tests/cases` holds own inputs, `tests/faults` the planted faults |
| `scripts/` | measurements outside the tests (the cost of a candidate) |
| `doc/` | layout, optimiser, area study (process against pseudo worst case, pymoo against Optuna), hand sizing, equation core study, process CMRR against Monte Carlo, design review table |
