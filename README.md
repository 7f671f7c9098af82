# PAUTA

PAUTA sizes the clock of a passive RF transponder on SKY130. The clock is a
single-capacitor relaxation oscillator at 1.0 V (`pauta_osc`) that locks to a
current injected into its timing capacitor, followed by a level shifter
(`pauta_ls`) that carries it to 1.8 V logic. The circuit method is the one of
N. Soltani, "Radio-Frequency Power Harvest and Remote Clock Frequency
Calibration of Passive Wireless Microsystems" (Chapter 4). The tool is written
in Tcl. It runs ngspice for the device figures, writes the netlists, draws the
layouts in Magic with the kit's own device generators and hands every block to
`signoff`.

The comparator `pauta_cmp` is netlisted, laid out, extracted and measured at
every corner in CI, and `pauta decision` pushes its decision against the kit's
mismatch inside the oscillator (`doc/comparator.rst`). The device tables, from which the
sizing run reads every device figure, are built and committed
(`doc/tables.rst`). `pauta size design/pauta_osc.tcl` sizes the oscillator from
them and writes its four cells and its sizing report (`doc/oscillator.rst`,
`doc/sizing.rst`). The oscillator is held to its rows on the schematic until
its layout exists; its jitter comes from trnoise sources that `pauta noise`
sizes from .noise (`doc/oscillator.rst`, Period jitter). The level shifter follows (see `signoff/pending`).

## Setting up and running

On a fresh machine, from the repository root:

    make          # netlists and layouts from source, into build/
    make test     # unit tests, then every signoff run

`make` writes `build/cells/*.spice` (the oscillator's cells through the sizing
run), the phase map's lock edges at each corner
(`build/tables/pauta_osc/lockrange.csv`, through `pauta lockrange`), the
trnoise sources that `pauta noise` sizes from .noise at every point
(`build/tables/pauta_osc/noise.csv`),
`build/gds/*.gds` and five of the device tables in `build/tables/`.
After a change to a design file, `make cells` copies the fresh netlists, the
sizing report, the lock edges and the noise sources into `cells/`, `doc/` and `tables/`, where
they are committed and compared with a fresh build by signoff's `rebuilt`
check. The sizing run reads the
comparator's and the pulse generator's timing at the oscillator's own
operating point from `tables/pauta_cmp/timing.csv` and
`tables/pauta_pulse/timing.csv`, and centres the frequency with the same
timing of the comparator as `signoff extract` extracts it from its layout
(`tables/pauta_cmp/timing_extracted.csv` and
`tables/pauta_pulse/timing_extracted.csv`). After a change to either cell,
run `make timing` (the extraction and 72 ngspice runs) and `make cells`, and
repeat both once so that the tables and the cells agree. In the same way,
`make -j2 tables` builds every device table at every unit width that the
design files draw, and the passive tables, and copies them into `tables/`;
`rebuilt` compares the five that `make` builds with their committed copies.
`.ci/run` installs the Debian packages it needs, runs `make test` with an empty
HOME and prints `signoff/pending`.

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | the tool (`bin/pauta`) and its tests |
| python3 3.11 or later | reads the limits files with its standard `tomllib` |
| ngspice 45 | benches and the tool's own runs |
| Magic | layout, with the sky130A device generators under `$PDK_ROOT` |
| sky130A (`$PDK_ROOT`) | models (`libs.tech/combined/sky130.lib.spice`) and Magic technology |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the benches on the extracted netlists, the lock, rebuilt views and faults |

`signoff` is a tool the project needs and does not contain. `make test` runs
`signoff run` on `signoff/pauta_osc.toml` and `signoff/pauta_ls.toml`, whole.
Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which `make test`
accepts while the project is being built. `SIGNOFF FAIL` or `SIGNOFF ERROR`
fails the test.

tcllib has no TOML reader, so `lib/pauta/toml_json.py` reads the limits files
with Python's `tomllib` and prints them as JSON, which the tool reads with
tcllib's `json`. A missing or garbled file, or one without corners, stops the
tool with the file's name (and the line, for a garbled file). Every other
package named by the statement of work is used as named.

## Layout of the repository

| path | content |
|---|---|
| `bin/pauta`, `lib/pauta/` | the tool: `pauta netlist DESIGN`, `pauta layout DESIGN`, `pauta tables`, `pauta lookup`, `pauta tablecheck`, `pauta size DESIGN`, `pauta cmptiming`, `pauta predict` (the post step of bench `freq`), `pauta decision` (the command of bench `decision`), `pauta lockrange` (the phase map's lock edges), `pauta lockedge` (the command of bench `lockedge`) |
| `lib/pauta/layout.tcl`, `lib/pauta/layout/` | the layout generator: its dimensions, costs and wiring estimates in `layout.tcl`, and one file a step (below) |
| `tables/` | generated device and passive tables, committed |
| `design/` | design intent of each cell, and the studies behind it (`make study-supply` runs the oscillator with the comparator's extracted netlist, `make study-draws` the wide mismatch draws, `make study-tc` bench `freq` with the resistors scaled by their coefficients at -20 C and 85 C against the corrected frequency, `make study-counts` the edges of bench `freq` over 70 periods, from which the counts of benches `freq` and `current` are chosen, `make study-noise` bench `jitter` against a copy with the comparator's noise source at its reference input and against the hand figure, and five runs of the noise check; none runs in CI, and `tests/study_counts.test` reruns the last at one point) |
| `cells/` | generated SPICE subcircuits, committed |
| `benches/` | ngspice testbenches that signoff runs |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | tcltest files, those of the layout generator one a step (`layout_*.test`, with shared helpers in `layout_helpers.tcl`); `tests/cases/` holds inputs the project writes, `tests/faults/` the planted faults that signoff applies, and `tests/misses` the cases that fail today and stay in as listed misses, which `tests/all.tcl` counts apart |
| `doc/` | the comparator and oscillator notes, the sizing report, the device tables, the design review table, the CI budget |

`pauta layout` runs the steps of `lib/pauta/layout/` in this order:

| file | step |
|---|---|
| `nets.tcl` | sorts each net's terminals into the nfet and pfet rows, finds the ring nets and weighs every net |
| `probe.tcl` | draws each distinct device once with the kit's generator in Magic and reads its shapes back |
| `geometry.tcl` | finds the strips and gate pads of each generated device and its ways to connect |
| `place.tcl` | pairs matched devices, nests pairs that share local nets and groups the devices into blocks |
| `search.tcl` | orders and places the blocks of both rows against a wiring cost |
| `local.tcl` | wires the local nets beside their rows |
| `channel.tcl` | gives every other net a track row in the channel, against a capacitance estimate |
| `route.tcl` | draws the stubs, joins, ties, via2s and tracks |
| `ring.tcl` | draws the p-tap and n-tap rings and the n-well |
| `plan.tcl` | plans the cell through the steps above, and stacks the rings, rows and channel |
| `magic.tcl` | runs the probe and the plan, writes the Magic script, runs it and reads its DRC status |

`tests/layout_plan.test` holds the Magic script that `pauta layout` writes for
`pauta_cmp` to the committed `tests/cases/pauta_cmp.magic.tcl`, line for line.
After a change to `design/pauta_cmp.tcl`, run `make` and copy
`build/pauta_cmp/pauta_cmp.magic.tcl` over it.
