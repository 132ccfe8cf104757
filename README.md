# Exsumma

Exsumma is a full-adder cell library for the IHP SG13G2 process. The cells run at 1.2 V and use the sg13_lv devices of the PDK. Every cell is double height (7.56 um, two rows of 3.78 um) and is placed on its own site, ExsDoubleSite, beside the single-height cells of the kit's sg13g2_stdcell library. The library rebuilds the cells compared in the review "Comprehensive study of 1-Bit full adder cells: review, performance comparison and scalability analysis" (SN Applied Sciences, 2021) on a process that can be taped out.

## 1. Cells

Release 1 contains the five cells below. Only exs_fa_mirror_1 is drawn so far, and the open checks of the other cells are listed on signoff/pending.

| Cell            | Drawn |
| --------------- | ----- |
| exs_fa_mirror_1 | yes   |
| exs_fa_mirror_2 | no    |
| exs_fa_tg_1     | no    |
| exs_fa_cin_n_1  | no    |
| exs_fa_con_n_1  | no    |

The specification of the cells is doc/specification.rst, and the design review table is doc/design_review.rst.

## 2. Building and checking

The library is built and checked with the two make targets below.

| Command      | Action                                                                                                              |
| ------------ | ------------------------------------------------------------------------------------------------------------------- |
| `make`       | Writes the GDS of every drawn cell to build/gds, writes its LEF with Magic to build/lef and refreshes the LEF in lef/ |
| `make check` | Builds the library, runs the tests with pytest and runs the sign-off with `signoff run signoff/exsumma.toml`         |

The last line of a signoff run is its verdict. Only SIGNOFF PASS means that the library is signed off. SIGNOFF OPEN means that every check that failed is listed on signoff/pending, and the library is not signed off until that list is empty.

## 3. Tools

The flow needs the tools below on PATH. They are not installed by the project.

| Tool           | Version installed | Used by          |
| -------------- | ----------------- | ---------------- |
| signoff        | 1.6c              | `make check`     |
| Magic          | 8.3.629           | `make`, signoff  |
| KLayout        | 0.30.8            | signoff          |
| ngspice        | 45                | signoff          |
| netgen         | 1.5.321           | signoff          |
| Yosys          | 0.69              | signoff          |
| Icarus Verilog | 13.0              | signoff          |

The Python part runs in a venv at .venv, made by uv with Python 3.12 (pyenv's 3.12.1 on the project machines). The packages of requirements.txt are installed first. ihp-gdsfactory 2.0.1 is then installed from requirements-nodeps.txt with --no-deps, because it requires gdsfactoryplus, which cannot be resolved from the package index. After that, `import ihp` must work.

```sh
uv venv -p /root/.pyenv/versions/3.12.1/bin/python .venv
uv pip install --compile-bytecode -r requirements.txt
uv pip install --compile-bytecode --no-deps -r requirements-nodeps.txt
```

Note that the project machines set PYTHONDONTWRITEBYTECODE. Without --compile-bytecode no module of the venv is ever cached, and every process spends about 35 s importing ihp.

klayout-pex is not installed in this release, because nothing uses it yet. It will be added for the ripple-carry study, which is a later part of the project.

CI runs `bash .ci/run`, which installs make, git, uv and the venv, runs `make check`, prints signoff/pending and exits with the status of `make check`.

## 4. Repository layout

The repository is organised as follows.

| Path            | Contents                                                              |
| --------------- | --------------------------------------------------------------------- |
| cells/CELL/     | Schematic (CELL.cdl) and layout recipe (layout.py) of one cell        |
| exsumma/        | Python package: cell template and layout generator                    |
| lef/            | Committed LEF views, the site LEF and the Magic script that writes them |
| verilog/        | Verilog models of the cells                                           |
| benches/probes/ | ngspice probe decks of the design review (`make probes`)              |
| signoff/        | Sign-off configuration, locked limits and the pending list            |
| doc/            | Specification and design review                                       |
| tests/          | pytest tests of the project's own code                                |
| tests/cases/    | Test inputs written for the tests                                     |
| tests/fixtures/ | Test inputs taken from elsewhere                                      |
| tests/faults/   | Patches that plant deliberate test bugs for signoff's fault check     |
| build/          | Generated GDS, LEF and extracted netlists, never committed            |
