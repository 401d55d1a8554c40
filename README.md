# pocketarray

pocketarray is a Python library of laygo2 layout primitives for IHP SG13G2: matched PMOS current-source arrays, switch pairs, mirrors, dummy rings and guard rings, and the blocks built from them. The aim is least area at a stated accuracy. The first block, dac8, is an 8-bit 4 + 4 segmented current-steering DAC with cascode PMOS unit cells, split and spread unary sources and a Q2 random-walk switching order, scaled down from the segmented DAC paper so that an analog-computing chip can use it as a weight or bias DAC.

Layouts are drawn by laygo2 on the kit's own PCells (through `klayout -zz`) and merged by klayout.db. Schematics are jinja2 templates rendered from `designs/dac8.toml`, apart from the layout generators. Testbenches are ngspice decks in `benches/`.

## What is built

| part | state |
|---|---|
| laygo2 technology for SG13G2 (`pocketarray/tech/sg13g2`) | layer map, placement grid, routing grids on Metal1 to Metal4, via cells, drawing helpers, templates of the sg13_lv and sg13_hv MOS devices and taps from the kit's PCells |
| unit-cell sizing (`pocketarray/sizing`) | W and L from the kit's mismatch constants and an ngspice DC run, with the nominal bias at tt, and a design deck that runs each mismatch term alone (`make design-unit_terms`). The unit Monte Carlo check runs in the sign-off run, in the bench unit_mc on the extracted unit_cell with 200 samples at tt (row unit_sigma, limits 0.85 and 1.15 times sigma_pred) |
| unit_cell | cascode PMOS unit with its ntap strip, clean in DRC and LVS, zout testbench at three corners |
| unit map and switching order (`pocketarray/sequence.py`) | 18 x 18 site map with split, mirrored quads and a searched Q2 random-walk order, committed as `designs/dac8_map.txt`; gradient study in `doc/sequence_study.rst` |
| dac8_array | 18 x 18 units with dummy ring, NWell tie ring and ptap ring, Metal3 row tracks and Metal4 source buses, clean in DRC and LVS, gradient bench, static bench (INL and DNL with mismatch at three corners), own layout check (`make check-layout`) |
| latch, retimer, level_shifter | first two stages of a channel at the 3.74 um channel pitch, the retimer a master and two slaves so that Q and QB change together, clean in DRC and LVS, shifter testbench (delay, levels and the largest sg13_lv terminal voltage at three corners) |
| driver, switch_pair, channel_unary, channel_b3 to channel_b0 | switch driver with non-symmetric crossover, PMOS switch pair scaled with the channel current, and the whole channel column for each of the five currents, clean in DRC and LVS; zout testbench at the real switch node and channel testbench (gate crossing, switch-node rise, cascode current, delay, and the difference between the two directions) at three corners; a design deck prints the delay of each stage in both directions on the schematic or the extracted cells (`make design-channel_stages NETLISTS=build/extracted CORNER=slow`) |
| bias | IREF mirror, four reference unit cells for VB, a PMOS diode for VCAS and MIM capacitors over the devices, clean in DRC and LVS, operating-point deck at any corner (`make design-bias_op CORNER=slow`); the zout, static and channel testbenches take their bias from it |
| clock_buffer, dac8_matrix | the 19 channels in the order of the array's source buses with one clock buffer column that drives CK and CKB along the row, clean in DRC and LVS; clock testbench (CK to CKB skew, edges) and matrix testbench (delay of every channel, both directions, and the spur that their spread puts beside the tone) at three corners |
| everything else of dac8 | not built yet, see `signoff/pending` |

## Commands

Two commands do everything on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make signoff` | builds every layout and netlist of dac8 from source and signs it off |
| `make test` | runs the unit tests, then the build and the whole sign-off run |

`make` creates the virtual environment `.venv` from `pyproject.toml` on first use. The machine must provide Python 3.11, KLayout, ngspice 45, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

`make map` regenerates the committed unit map from `pocketarray/sequence.py`. `make sizing` redoes the unit-cell sizing and rewrites the generated part of `designs/dac8.toml`, and prints each term of the predicted sigma. After it, `make decks` rewrites `benches/unit_mc.sp`, the Monte Carlo bench that takes its bias from that section. `make design-unit_terms` prints the measured sigma of 200 unit cells with each of the kit's mismatch constants drawn alone. `make design-zout_hand` prints the operating point of the unit cell and the hand estimate of its output impedance. `make floorplan` prints the size of the array, the matrix and the bias and the planned bounding box of dac8_core. `make design-channel_stages CORNER=tt` prints the delay of each stage of the unary and B0 channels in both directions on the schematics; after `signoff extract signoff/dac8.toml channel_unary channel_b0 unit_cell bias`, adding `NETLISTS=build/extracted` runs it on the extracted cells. Each design deck runs in build/design/DECK/CORNER, so corners can run side by side.

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine. Its configuration is `signoff/dac8.toml`, which includes the locked specification `signoff/dac8.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of what is not yet built or met. CI (`.ci/run`) runs `make test` and prints that list last. No release is cut while it holds a row.

## Folders

| folder | contents |
|---|---|
| `pocketarray/tech/sg13g2` | laygo2 technology, PCell devices, GDS export |
| `pocketarray/cells` | cell generators (unit_cell, dac8_array, latch, retimer, level_shifter, driver, switch_pair, channel, bias, clock_buffer) |
| `pocketarray/blocks` | block generators (dac8_matrix) |
| `pocketarray/primitives` | guard rings, tap strips |
| `pocketarray/check`, `pocketarray/measure` | own layout check, post scripts of the gradient, static, shifter, channel and matrix benches |
| `designs` | design parameters |
| `templates` | jinja2 schematics |
| `benches` | ngspice testbenches |
| `signoff` | sign-off configuration, locked limits, pending list |
| `doc` | design notes and the design review table |
| `tests` | unit tests; `tests/cases` holds own inputs, `tests/faults` the planted-fault patches |
