# icefloe-sizer

icefloe-sizer sizes charge-pump switched-capacitor integrators and proves
its sizes on SKY130 blocks: the fully differential front-end integrator of
a sensor delta-sigma modulator first, the quantizer comparator second. This
release holds the specification of the integrator with its checks, the
tool's own device tables of nfet_01v8 and pfet_01v8 at five process corners,
the sizing core, which sizes the CP integrator and the conventional one from
the specification and the tables, the schematic of the folded-cascode OTA
written from the sizing result with its dc_gain, offset, ota_ac and ota_op
testbenches, the laygo2 technology for SKY130 and five drawn cells, the
transmission gate `tgate`, the MIM unit capacitor `mim_unit`, the OTA, the
SC-CMFB `cmfb` and the capacitor array `cap_array`, each through DRC, LVS and
extraction. The OTA's dc_gain and offset_sigma
rows are held at the five corners to its merged-finger extraction, in which
the parallel fingers of each device of Magic's extraction are one instance
again, with every capacitance of the extraction kept. The schematic
of the whole CP integrator, with its SC-CMFB cell and capacitor array, is
written from the same result, and its clocked settling, supply and cm_step
testbenches run on it at the five corners.

The sizing core is the package `icefloe/sizing`, with one module for each
section of the method. The OTA has the ports
`inp inn outp outn cmfb cmref ibias vdd vss`, in that order. Each of its NMOS
sinks is split into a fixed part whose gate is `cmref` and a controlled part
whose gate is `cmfb`, which the SC-CMFB of the integrator drives. `cmref` is made by a diode-connected
replica of both parts, scaled down by an exact ratio and fed the sink current
over the same ratio. The sizing takes the replica of least feed current that
keeps both outputs in the output window with the common-mode error's 3σ,
predicts the supply current branch by branch at every corner and refuses a
design whose worst corner passes 51 µA. From the output common-mode error
that this path leaves, taken to the outputs by the SC-CMFB's plate gain, the
sizing sets vcmo and sizes the SC-CMFB capacitors and switches, whose cell
is drawn from the same unit counts. The plate gain counts the wiring of the
drawn cell's refresh capacitor and its share of the switch junctions
(`specs/refresh.toml`, which `make size`
hands the sizing with `--refresh`), and vcmo is the lowest at which the
predicted gain holds with the outputs where the SC-CMFB settles them. The tests in `tests/test_pole_trace.py` run copies of the
pole testbench, each with one change, which trace its leak to the charge of
the virtual-ground switch.

## 1. Running

Two commands run everything on a fresh machine, from the repository root.
Each creates the Python environment in `.venv` when it is missing.

| Command     | What it does                                                                      |
|-------------|-----------------------------------------------------------------------------------|
| `make all`  | builds the device tables and the sizing result, writes the netlists and GDS, then runs `signoff run` |
| `make test` | the same build, then the pytest suite and `signoff run`                           |

Both end non-zero when signoff says FAIL or ERROR. The tables are rebuilt
only when the specification or the characterisation code changes, and the
sizing result `build/size/cp_integrator.json` when the tables or the sizing
code change. The same run keeps the whole result in
`build/size/cp_integrator.pickle`, which the sizing tests read, so that the
flow sizes once. They fail when `make -q` finds the result older than its
sources. `make size` sizes the integrator, prints the sizing report and
writes it to `design/cp_integrator.sizing.md`, which is committed and which a
test holds equal to the build's sizing result. `.venv/bin/icefloe table1` recomputes
Table I of the charge-pump paper and prints the paper's values beside it.
`make netlists` writes the schematics of the leaf cells, the OTA and the
integrator (`cap_array`, `cmfb` and the block `cp_integrator`), whose sizes
and unit counts `icefloe netlist --sizing build/size/cp_integrator.json` takes
from the sizing result, and `make layout` draws the leaf cells, the OTA and the SC-CMFB
from the same result. `signoff sim signoff/cp_integrator.toml BENCH` runs
one bench (dc_gain, offset or ota_ac) on the extracted OTA while designing,
and `--schematic` runs it on the schematic, which ota_op needs because its
probes name the schematic's instances. The integrator's benches settling,
supply, cm_step, coefficient and pole are signoff command benches,
`benches/integrator/run.py`,
which write one ngspice deck a case from the templates beside it, with the
clocks of `icefloe/clocked.py` and the next-stage load of
`benches/integrator/next_stage.sp.j2`, whose switch counts come from the
sizing result. The command bench block_gain puts the drawn cells'
extractions (`--drawn`) in place of their schematics in the block's netlist,
runs the block until its SC-CMFB has settled, and then runs the dc_gain
testbench on the extracted OTA at the output common mode and V_X that the
block reached, so that the row dc_gain_in_block holds the OTA's gain at both
swing ends where the block's own loops put its outputs. `make extracted` writes
Magic's extraction of the OTA,
`build/extracted/ota.spice`, and its merged-finger form
`build/extracted/ota_merged.spice` (`python -m layout.merge`), which the OTA's
`extracted` setting in `signoff/cp_integrator.toml` names, and the same pair
for the SC-CMFB (`make extract-cmfb`, `build/extracted/cmfb.spice` and
`build/extracted/cmfb_merged.spice`), the same pair for the transmission gate
(`make extract-tgate`), and Magic's extraction of the capacitor
array (`make extract-cap-array`, `build/extracted/cap_array.spice`), which it
reads with `layout.plates` and whose GDS it checks with the centroid check.
`make plates` writes the array's greatest plate fractions to
`specs/plates.toml`, a generated file that is committed; a test holds it to
the build's extraction. `make refresh` reads the wiring on the top plate of
each refresh capacitor, and the plate's share of its switches' diffusion,
from the SC-CMFB's extraction with
`python -m layout.refresh` and writes it to `specs/refresh.toml`, also
generated and committed and held to the build's extraction. `signoff extract`
writes the project's own netlist for a cell with that setting, so the target
runs it on a copy of the configuration without it. `make wiring` compares the
wiring capacitance of outp with outn and of inp with inn in Magic's
extraction, and fails where a pair differs by 5 % or more. Three more targets
serve the datasheets and run outside CI: `make figures` redraws the plots of
`doc/characterisation.rst` from the tables and the OTA floorplan of
`doc/ota.rst` from its GDS, `make point-cost` times a batch corner against
one ngspice process per bias point, and `make block-cost` times one
coefficient sample at tt with the OTA as its schematic, as Magic's extraction
and as the merged extraction (`benches/integrator/cost.py`). CI runs `.ci/run`,
which installs the Debian packages it needs, calls `make test` and prints the
open items of `signoff/pending`.

## 2. Tools

The flow expects these tools on the machine. They are not installed by the
project.

| Tool                 | Use                                                       |
|----------------------|-----------------------------------------------------------|
| `signoff`            | the project's sign-off: DRC, LVS, extraction, benches     |
| ngspice 45           | the device-table sweeps and the simulation of the extracted netlists |
| Magic, Netgen, KLayout | run by `signoff` for DRC, LVS and extraction            |
| SKY130 in `$PDK_ROOT` | device models and rule decks (sky130A)                  |

Only a last line of `SIGNOFF PASS` from `signoff run` means a design is
signed off. `SIGNOFF OPEN` means every failing item stands in
`signoff/pending` with its reason, and nothing of the release is signed off
while that file holds a row.

Python packages come from `pyproject.toml`: numpy, Jinja2, PyYAML, laygo2
0.6.9, matplotlib, the klayout module and pytest. laygo2 imports numpy,
PyYAML and matplotlib without declaring them, so the project names them.

## 3. Layout

Cells are drawn by Python generators in `layout/` with laygo2. The project
defines its own SKY130 technology for laygo2 in `layout/tech.py` (layers,
rule values, the placement grid and the met1/met2 and met2/met3 routing
grids) and its own parametric templates in `layout/templates.py`: a MOS
finger row for nfet_01v8 and pfet_01v8 with fingers, end dummies and a body
tap, the via1 and via2 stacks, and the cap_mim_m3_1 unit. laygo2's own
primitive templates have a fixed W and L and are not used. The OTA is built
from the row template of `layout/rows.py`, which holds several islands of
fingers over one tap with their met2 tracks, and `layout/ota.py` places its
rows on the placement grid and routes the met2 tracks to met3 trunks on the
met2/met3 routing grid. Its datasheet gives the floorplan. The SC-CMFB in
`layout/cmfb.py` places the tgate and mim_unit cells as templates of their
own generators' shapes, one tgate for every unit of a switch, in two rows
(phase 1 below, phase 2 above, mirrored about their shared vdd rail) with a
met2 bus channel and the MIM units above them, and draws the N side as the
mirror image of the P side about a vertical axis. Every capm is kept 1.34 µm
from any met3 that is not its own plate, which is Magic's capm.11 rule. The
capacitor array in `layout/cap_array.py` places Cs1, Cs2 and Ci of both sides
as one array of cap_mim_m3_1 units (`place()`), each row one capacitor with P
and N alternating, the N side the P side turned by 180 degrees about the
array's centre, a ring of dummies and, for an odd unit count, a row of
dummies on the centre line. Each unit brings both plates into the channel on
one side of its row (top plates on met4 over bottom plates on met2), each
channel carries one side's lines with a vss shield between them, and the
lines end on met3 trunks beside the ring, P on the left and N on the right.

One part is not done by laygo2. Its GDS exporter depends on gdspy, so
`layout/gdsout.py` writes every design with klayout.db as one flat cell,
with a pin shape and a label for each port. No shape of a cell is drawn
with klayout.db.

Five scripts read the GDS and the extracted netlist with klayout.db or as
text. `python -m layout.checks.centroid GDS` finds the fingers of the input
pair and checks their common centroid and the end dummies of each row, and
with `--array` it finds every MIM unit of the capacitor array with its two
plate nets and checks the lattice, the dummy ring, each capacitor's centroid
on the array's centre within 5 nm and the N side as the P side turned about
the centre, and prints the k error under a linear gradient of 1 % per 100 µm,
`python -m layout.picture GDS PNG` draws a floorplan with its ports and a
scale bar, `python -m layout.wiring NETLIST --pair A B` sums the wiring
capacitance of each net of a Magic extraction, and
`python -m layout.merge NETLIST -o OUT` writes one instance for each set of
parallel fingers of equal model, size, gate, bulk and drain-source pair: the
finger's own size with the kit's multipliers `m` and `mult` set to the
finger count, and the mean of the set's areas and perimeters. It keeps
shorted dummies and every other element as Magic gives them.

`python -m layout.plates NETLIST` reads the capacitor array's extraction. It
values Cs1, Cs2 and Ci of each side as the sum of their cap_mim_m3_1 devices
by the sizing's unit formula at the nominal cap corner, gives the wiring
between each capacitor's own plates apart, and holds P against N to 0.5 %
with and without that wiring (exit 1 past it). It prints the wiring of each
plate net to every other net as a fraction of its capacitor, and the
greatest top-plate and bottom-plate fractions with their nets. With
`--sizing JSON` it evaluates k/0.5 of each side from equations 23 and 24 of
the charge-pump paper on the extracted values, with the sizing's switch
junctions and finite-gain term at tt, beside the sizing's prediction.
`layout.plates.parasitics()` returns the same figures as plain data.

## 4. Repository

| Path                | Content                                                   |
|---------------------|-----------------------------------------------------------|
| `icefloe/`          | the tool: specification, device tables, mismatch, integrator equations, behavioural model, OTA, the sizing package `icefloe/sizing`, cell parameters, netlist templates, the clocks and cases of the integrator benches, command line |
| `specs/cp_integrator.toml` | specification of the CP integrator              |
| `specs/cells.toml`  | device sizes of the drawn leaf cells                      |
| `specs/plates.toml`, `specs/refresh.toml` | plate fractions of the drawn array and top-plate wiring and junction share of the drawn SC-CMFB, generated by `make plates` and `make refresh` |
| `design/`           | the sizing report, generated by `make size` and committed |
| `layout/`           | laygo2 technology, templates, generators, GDS writer      |
| `benches/`          | ngspice decks that signoff runs on the extracted cells, or on the schematic until a cell is drawn, and in `benches/integrator/` the integrator's command benches with their deck templates and next-stage load |
| `signoff/`          | configuration, copied limits, pending list                |
| `tests/`            | pytest, `cases/` (own input files), `fixtures/` (kit excerpts and tool outputs), `faults/` (planted faults) |
| `doc/`              | datasheets of the leaf cells, the characterisation, the sizing, the OTA and the integrator, design review table |
| `build/tables/`     | device tables, one `CORNER.npz` per corner, built and never committed |
