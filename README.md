# kauprim

kauprim is a Python 3.11 library of SKY130 layout primitives and the phase sampler built from
them. The sampler is a window core after the modified sense-amplifier flip-flop of the
deep-subthreshold frequency-to-digital converter literature, followed by tapped buffers and a
NOR SR latch, and runs from 0.6 V with nfet_01v8_lvt and pfet_01v8_lvt devices. Its pMOS input
pair reaches the latch nodes through switches that the opposite buffer opens once the decision
is taken (sizing study, Section 6). The met rows hold at 0.6 V only. 5 % less supply fails the
10 mV decision at tt and sf_hot, and 5 % more puts the kickback over 20 mV at fs_hot. The inputs
must sit at VDD/2, because a higher common mode slows the decision, which fails at tt and sf_hot
with the inputs at 0.4 V (results, Section 1). Schematics are drawn in xschem. The core devices
are finger rows of the library's primitives that share their drains, the clock inverter's device
cells come from Magic's sky130 generators, and the cell is placed and wired in klayout.db.

## 1. Commands

The project is driven by the two make commands below. Both do all set-up on a fresh machine,
installing the Python packages that pyproject.toml depends on at first use. kauprim itself is
never installed, so every command runs from the checkout's own folder and imports its own tree,
and two checkouts on one machine stay apart.

| Command | What it does |
|---|---|
| `make signoff` | builds every netlist and layout from source and signs the block off |
| `make test` | builds the same views, runs the guard-ring check on the extracted sampler and runs the tests with pytest, each under the time-out of pyproject.toml |

CI runs `.ci/run`, which installs the system packages it needs, runs both commands and prints
signoff/pending.

## 2. Tools

The flow needs these tools on PATH, with the sky130A kit under `$PDK_ROOT`.

| Tool | Used for |
|---|---|
| xschem | netlists of the schematics in SPICE format, with the kit's xschemrc |
| Magic | the clock inverter's device cells from the kit's generators |
| ngspice | testbenches and the schematic transients of the tests |
| KLayout (Python module klayout) | the layout generators |
| signoff | sign-off: DRC, LVS, extraction and the specification rows |

`signoff run signoff/phase_sampler.toml` is the project's sign-off. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which holds every row, cell and fault of the specification not built or not
met yet, each with its reason.

## 3. Layout of the repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| xschem/ | schematics and symbols of the block (phase_sampler on window_core, tap_buffer and sr_latch), the standby cells en_sync and level_shifter, which the block does not use yet, the first top level (first_sampler on sampler_core) and the StrongARM comparison sampler |
| magic/devices.tcl | device cells from the sky130 generators, for the clock inverter |
| kauprim/layout/ | klayout.db generators, the primitives with their demo cells, and the sampler floorplan |
| kauprim/checks/ | the guard-ring check on a GDS and its extracted netlist, the balance check of the extracted latch nodes, and the report of each net's wiring against the plan's budget |
| kauprim/spice.py | single-threaded ngspice runner for benches and studies |
| kauprim/characterise.py | single-device characterisation that writes the device fixture |
| kauprim/data/ | the device fixture read by the hand model |
| kauprim/sizing.py | hand model of the decision time, offset, supply current and kickback |
| kauprim/core_bench.py | transient bench of the schematic core, the model's second source |
| kauprim/study.py | sizing attempts and the tables of the sizing study |
| kauprim/width_study.py | input-pair width sweep of first_sampler and strongarm_sampler |
| kauprim/results.py | tables of the sign-off figures for the results page |
| benches/ | ngspice decks of the decide, offset, kickback and power benches that signoff runs |
| attempts/ | SPICE cells and tops of the sizing study's core attempts, judged with the block's benches |
| signoff/ | sign-off configuration, the specification's limits, the pending list, the guard rings each cell keeps, and attempts/attempt.toml for the core attempts |
| doc/ | design review table, primitives, sizing study, width study and results |
| tests/ | pytest files, with faults/ for the planted layout faults and cases/ for inputs written here |

Every netlist carries the drain and source areas and perimeters that the kit's xschem symbols
compute from W and nf (0.29 um of diffusion per strip), so every schematic simulation has its
junction capacitance. The same netlists serve LVS, which compares W and L only. make attempts
adds the same expressions to every transistor of an attempt with attempts/junctions.sed.

`make attempts` writes each core attempt's netlist to build/attempts/NAME/phase_sampler.spice,
`make attempt-benches ATTEMPT=NAME` runs the block's benches on it with `signoff sim --schematic`,
and `make attempt-corners ATTEMPT=NAME` adds kickback and power at every corner (sizing study,
Section 5.2). These runs are study runs and never a sign-off.

Build products go to build/ and are never committed. The limits file
signoff/phase_sampler.limits.toml is an unchanged copy of the locked specification, refreshed
with `rsync -rl --exclude pending ../shared/lock/ .`.

## 4. Generated files

Five committed files come from the project's own generators, which are rerun whenever their
inputs change. Each file's first line names its generator. The tests regenerate the tt rows of
two devices of the fixture, every model figure of the tables and the wiring table, and compare
them with the committed files. The simulated columns of the sizing tables are compared with the model, not
rerun. The width tables are rerun whole by tests/test_width_study.py and compared point by point.
`make plots` draws doc/width_study.png from the width tables, and the PNG is not committed. The
results tables hold the figures of one sign-off run, which doc/results.rst names, and are not
rerun by the tests, because the whole run is CI's last step.

| File | Generator | Time of the last run |
|---|---|---|
| kauprim/data/device_parameters.csv | `python -m kauprim.characterise --jobs 4` | 306 s |
| doc/sizing_tables.rst | `python -m kauprim.study --jobs 3` | 365 s |
| doc/width_tables.rst | `python -m kauprim.width_study --jobs 2` | 320 s |
| doc/results_tables.rst | `python -m kauprim.results`, from the values of the last `make signoff` | 1 s |
| doc/wiring_table.rst | `make wiring`, which runs `python -m kauprim.checks.wiring` on the netlist of `signoff extract` | 7 s |
