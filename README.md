# Exsumma

Exsumma is a full-adder cell library for the IHP SG13G2 process. The cells run at 1.2 V and use the sg13_lv devices of the PDK. Every cell is double height (7.56 um, two rows of 3.78 um) and is placed on its own site, ExsDoubleSite, beside the single-height cells of the kit's sg13g2_stdcell library. The library rebuilds the cells compared in the review "Comprehensive study of 1-Bit full adder cells: review, performance comparison and scalability analysis" (SN Applied Sciences, 2021) on a process that can be taped out.

## 1. Cells

Release 1 contains the five cells below. Four of them are drawn. The alternating pair (exs_fa_con_n_1 and exs_fa_cin_n_1) passes signoff's drc, abutment, lvs, pex, lef and original items in the run that the Exsumma Specification gives in section 10, but it has no Liberty yet, so its liberty, logic and arcs items, its Fig. 2c and fan-out benches and its place in exs_demo are still open, and exs_fa_cin_n_1 as drawn fails the fan-out swing row at FO64. exs_fa_tg_1 is not drawn. Every open check of every cell is listed on signoff/pending.

| Cell            | Drawn | Liberty |
| --------------- | ----- | ------- |
| exs_fa_mirror_1 | yes   | yes     |
| exs_fa_mirror_2 | yes   | yes     |
| exs_fa_tg_1     | no    | no      |
| exs_fa_cin_n_1  | yes   | no      |
| exs_fa_con_n_1  | yes   | no      |

Each folder under cells/ is one cell, and every one of them is built. A cell folder holds the schematic, the layout recipe and the cell's registry record (cell.toml), which gives its function class, bench tag, carry pins and chain, the goals shown in its tables, its plot colour and its sizing sweep grid. The code reads these facts from the records, and the signoff entries of the cells and benches (signoff/cells.toml) are written from them, so a Release 1 cell is added by adding its folder. A record that says `liberty = false` keeps its cell out of the Liberty, the Verilog specify blocks and exs_demo until the cell is characterised, as for exs_fa_con_n_1 and exs_fa_cin_n_1 today. [library] in signoff/exsumma.toml names every Release 1 cell from the start, so that the pending rows of a cell not drawn yet stay live, and a cell of a later release joins it when its rows join the locked limits.

The documents are in doc/, as listed below.

| Document              | Contents                                                                      |
| --------------------- | ----------------------------------------------------------------------------- |
| specification.rst     | Template, corners, cells, limits, benches, routed block and the results of the named CI run |
| design_review.rst     | Findings of the design review, with the test or run that covers each one      |
| bench_results.rst     | Every bench figure and goal of one named signoff run, with its run times      |
| exs_demo.rst          | Place and route figures of the block exs_demo from one named flow run         |
| plots/                | Carry swing plots of the chains and the placement picture of exs_demo         |

## 2. Building and checking

A fresh clone is built and checked with two commands.

```sh
make
make check
```

| Command      | Action                                                                                                                  |
| ------------ | ----------------------------------------------------------------------------------------------------------------------- |
| `make`       | Makes the Python venv in .venv if it is missing, writes the GDS of every cell to build/gds and its LEF with Magic to build/lef, extracts each cell and the kit cells of the benches with `signoff extract`, characterises the library at tt and ss into build/lib, writes the Verilog models with their specify blocks to build/verilog, the bench decks to build/benches and the signoff entries of the registry to build/registry, and places and routes the block exs_demo with OpenROAD-flow-scripts in build/block |
| `make check` | Builds what is missing, runs the tests with pytest, runs the sign-off with `signoff run signoff/exsumma.toml` and then judges the kit reference rows with exsumma.reference on their figures in signoff's report (the kit rows whose figure binds the library's cells, which the specification marks stretch because signoff refuses a binding row on a bench of kit cells only) |
| `make test`  | Builds what is missing and runs the tests. Several tests read the built views and extracted netlists, so pytest alone on a fresh clone fails them |
| `make views` | Copies the built LEF, Liberty, Verilog, bench decks and signoff entries over the committed files in lef/, lib/, verilog/, benches/ and signoff/cells.toml, after a change |
| `make probes`| Runs the probe decks of the design review in build/probes                                                                |
| `make convergence` | Runs every Fig. 2c, fan-out and 32-bit chain bench at its time step and at half of it, outside CI, at tt or with `CORNER=ss` at ss |
| `make liberty-convergence` | Characterises both corners again at half the time step into build/convergence/lib, outside CI, and sets every delay and transition entry against the library's. It fails where an entry moves by more than a tenth of the tolerance of 5% or 2 ps |
| `make results RUN="..."` | Writes doc/bench_results.rst and the carry swing plots from the report.json and the bench logs of the last signoff run, which RUN names |
| `make block-report RUN="..."` | Writes doc/exs_demo.rst and the placement picture from the last flow run of exs_demo, which RUN names |
| `make sweep` | Runs the sizing sweeps of the mirror adders and of the alternating pair on their schematics and then a few of their points again on extracted layout, outside CI, and writes sweep.rst and extracted.rst in cells/exs_fa_mirror_1, cells/exs_fa_mirror_2 and cells/exs_fa_con_n_1. One cell's sweep runs alone with `python -m exsumma.sweep --cell CELL`, and a sweep cut short resumes from the runs it finished |

`make` and `make check` never change a committed file, so that the sign-off compares the committed views with a fresh build. A signoff run leaves its verdict, figures and goal values in build/signoff/exsumma/report.json and the logs of each bench under build/signoff/exsumma/spec/, and `make results` and the documents quote them from there. The last line of a signoff run is its verdict. Only SIGNOFF PASS means that the library is signed off. SIGNOFF OPEN means that every check that failed is listed on signoff/pending, and the library is not signed off until that list is empty.

## 3. Set-up

The kit is read from PDK_ROOT, which defaults to /opt/pdk and must hold ihp-sg13g2, and OpenROAD-flow-scripts from FLOW_HOME, which defaults to /opt/orfs/flow. The tools below must be on PATH. The project installs none of them.

| Tool           | Version installed | Used by                 |
| -------------- | ----------------- | ----------------------- |
| signoff        | 1.6c              | `make`, `make check`    |
| Magic          | 8.3.629           | `make`, signoff         |
| KLayout        | 0.30.8            | signoff                 |
| ngspice        | 45                | `make`, signoff, `make probes` |
| netgen         | 1.5.321           | signoff                 |
| Yosys          | 0.69              | `make` (the block), signoff, tests |
| OpenROAD       | 26Q2              | `make` (the block)      |
| Icarus Verilog | 13.0              | signoff                 |
| uv             | any               | `make` (the venv)       |
| Python 3.12    | 3.12.1            | `make` (the venv)       |

`make` looks for `python3.12` on PATH, with PYENV_VERSION=3.12 set so that a pyenv installation of 3.12 is found as well. Another interpreter is given as `make PYTHON312=/path/to/python3.12`. uv never downloads an interpreter of its own here. It installs the packages of requirements.txt and then ihp-gdsfactory 2.0.1 from requirements-nodeps.txt with --no-deps, because ihp-gdsfactory requires gdsfactoryplus, which cannot be resolved from the package index. The venv is remade when either file changes. Where uv is missing, `python3 -m pip install uv` installs it. A `PYTHON=...` on the make command line uses that interpreter as it is, without the venv.

The venv is installed with --compile-bytecode, because the project machines set PYTHONDONTWRITEBYTECODE. Without it no module of the venv is ever cached, and every process pays the full import of gdsfactory and ihp again (see the Exsumma Specification, section 10.1, for the time measured).

klayout-pex is not installed in this release, because nothing uses it yet. It will be added for the ripple-carry study, which is a later part of the project.

CI runs `bash .ci/run`. It installs make, git and uv where the machine lacks them, runs `make` and then `make check`, prints signoff/pending and exits with the status of the first command that failed.

## 4. Repository layout

The repository is organised as follows.

| Path            | Contents                                                                    |
| --------------- | --------------------------------------------------------------------------- |
| cells/CELL/     | Schematic (CELL.cdl), layout recipe (layout.py) and registry record (cell.toml) of one cell, and the sizing sweep tables (sweep.rst, extracted.rst) where the cell has them |
| exsumma/        | Python package: cell registry, cell template, layout generator, mirror adder recipe (shared by the alternating pair), the pair's circuits, sizing sweep, characteriser and its Liberty writer, Verilog specify writer, bench generator, bench figures, chain verdict, kit reference rows, the check of the tt Liberty's least delays against ngspice, time-step convergence runs of the benches and the Liberty, result tables and the block's RTL and report |
| lef/            | Committed LEF views, the site LEF and the Magic script that writes the LEF  |
| lib/            | Committed Liberty of the library at tt and ss                               |
| verilog/        | Verilog models of the cells, with specify blocks from the tt Liberty        |
| blocks/exs_demo/| Flow set-up (config.mk) and SDC of the routed block; its RTL is written by exsumma.block from the registry |
| benches/        | Bench decks written by exsumma.benches from bench.sp.in, run by signoff     |
| benches/probes/ | ngspice probe decks of the design review (`make probes`)                    |
| signoff/        | Sign-off configuration, its cell and bench entries written from the registry, locked limits and the pending list |
| doc/            | Specification, design review, bench results, block report and their plots   |
| tests/          | pytest tests of the project's own code                                      |
| tests/cases/    | Test inputs written for the tests                                           |
| tests/faults/   | Patches that plant deliberate test bugs for signoff's fault check           |
| build/          | Generated GDS, LEF, extracted netlists, Liberty, Verilog and the characterisation runs, never committed |
