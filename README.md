# icefloe-sizer

icefloe-sizer sizes charge-pump switched-capacitor integrators and proves
its sizes on SKY130 blocks: the fully differential front-end integrator of
a sensor delta-sigma modulator first, the quantizer comparator second. This
release holds the specification of the integrator with its checks, the
tool's own device tables of nfet_01v8 and pfet_01v8 at five process corners,
the laygo2 technology for SKY130 and the first two drawn cells, the
transmission gate `tgate` and the MIM unit capacitor `mim_unit`, each through
DRC, LVS and extraction.

## 1. Running

Two commands run everything on a fresh machine, from the repository root.
Each creates the Python environment in `.venv` when it is missing.

| Command     | What it does                                                                      |
|-------------|-----------------------------------------------------------------------------------|
| `make all`  | builds the device tables, writes the netlists and GDS, then runs `signoff run` |
| `make test` | the same build, then the pytest suite and `signoff run`                           |

Both end non-zero when signoff says FAIL or ERROR. The tables are rebuilt
only when the specification or the characterisation code changes. Two more
targets serve the datasheet and run outside CI: `make figures` redraws the
plots of `doc/characterisation.rst` from the tables, and `make point-cost`
times a batch corner against one ngspice process per bias point. CI runs `.ci/run`, which
installs the Debian packages it needs, calls `make test` and prints the open
items of `signoff/pending`.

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
rule values, the placement grid and the met1/met2 routing grid) and its own
parametric templates in `layout/templates.py`: a MOS finger row for
nfet_01v8 and pfet_01v8 with fingers, end dummies and a body tap, the via1
stack, and the cap_mim_m3_1 unit. laygo2's own primitive templates have a
fixed W and L and are not used.

One part is not done by laygo2. Its GDS exporter depends on gdspy, so
`layout/gdsout.py` writes every design with klayout.db as one flat cell,
with a pin shape and a label for each port.

## 4. Repository

| Path                | Content                                                   |
|---------------------|-----------------------------------------------------------|
| `icefloe/`          | the tool: specification, device tables, mismatch, cell parameters, netlist templates, command line |
| `specs/cp_integrator.toml` | specification of the CP integrator              |
| `specs/cells.toml`  | device sizes of the drawn leaf cells                      |
| `layout/`           | laygo2 technology, templates, generators, GDS writer      |
| `benches/`          | ngspice decks that signoff runs on the extracted cells    |
| `signoff/`          | configuration, copied limits, pending list                |
| `tests/`            | pytest, `cases/` (own input files), `fixtures/` (kit excerpts) |
| `doc/`              | datasheets of the leaf cells and of the characterisation, design review table |
| `build/tables/`     | device tables, one `CORNER.npz` per corner, built and never committed |
