# Ternary CAM on IHP SG13G2

We size a NOR-type ternary content-addressable memory on the 1.2 V devices of IHP SG13G2, draw it with gdstk under the logic design rules, and sign off an array of 16 words by 16 bits. Every netlist and layout is generated from the device sizes in `design/sizes.toml`, so a change of size reaches all views through one file.

## Tools

The following must be installed and on `PATH`:

- ngspice, Magic, netgen and KLayout
- the IHP SG13G2 PDK, in the folder `ihp-sg13g2` under `$PDK_ROOT`
- Python 3.11 or newer with the `venv` module
- `signoff`, the sign-off command of the project

The last line that `signoff` prints is the verdict. Only `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that every item that failed is listed on `signoff/pending`, and nothing else failed.

Every package of the specification (gdstk, klayout, numpy, scipy, optuna, spicelib, pytest, tqdm) is served by PyPI at the version pinned in `pyproject.toml`, so no substitute is used.

## Getting started

`PDK_ROOT` must be exported before any target that reads the kit. The Makefile sets `PDK=ihp-sg13g2` itself.

```
make
make test
```

`make` runs the main job on the default 16x16 specification. It first predicts every figure of the committed sizes from the equations (`tcam size`, below), then builds every layout and netlist (the periphery, the cell, the dummy cell, a 2x2 tile and the 16x16 core with its dummy word) and then runs `signoff run signoff/tcam.toml`, which also measures the search-line and match-line capacitances of the extracted core (`benches/line_caps.sp`). `make test` runs the unit tests, which must all pass. Both create the Python environment in `.venv` on first use.

| Target | Action |
| --- | --- |
| `all` | `size`, `build`, then `signoff` (default) |
| `size` | `tcam size --generations 0`: prints the predicted figures of the committed sizes and writes `design/prediction.md` and `design/prediction.toml`; the sizes file is left alone |
| `search` | `tcam size`: searches the sizing variables over the equations and also rewrites `design/sizes.toml`, outside CI |
| `devices` | `tcam devices`: characterizes the kit devices, the comparator and the detector at every condition of the specification and writes `design/device_table.toml` |
| `venv` | creates `.venv` and installs the package into it, once |
| `build` | `tcam build --sizes design/sizes.toml --out build`, netlists to `build/spice` and layouts to `build/gds` |
| `signoff` | `signoff run signoff/tcam.toml`, then prints `signoff/pending` |
| `test` | `python -m pytest -q` in `.venv` |
| `periphery` | `tcam periphery`: runs every periphery bench in `benches/periphery` at each condition it names, with its mismatch samples, and sets each figure beside the equations' prediction; writes `design/periphery.md`, outside CI (doc/periphery.md) |
| `comparators` | `tcam comparators`: runs six trial comparator sizings through the 40-sample offset bench at tt and ff_hot and a nominal deck at the four corners, and writes `design/comparator_sizings.toml`, about an hour on three workers, outside CI |
| `stability` | read and write margins of the storage cell under mismatch at eight corners (doc/storage_stability.md), about 7 minutes on two cores, outside CI |
| `clean` | removes `build` |

The Makefile picks the first Python 3.11 or newer that can create a virtual environment, starting with `PYTHON` (default `python3`). CI runs `.ci/run`, which installs the Debian packages it needs and then runs `make test`, `make build` and the whole sign-off, and prints the specification table and the pending list. The sign-off decides the result of CI.

## Sizing from equations

`make size` predicts every figure before any simulation of the array. It reads the specification, the device table (`design/device_table.toml`, written by `make devices` through spicelib, one ngspice run per folder) and the line capacitances of the extracted core at three compare widths (`design/line_caps.toml`). Then it prints, at every corner, each binding row against its limit, every energy term, the mismatch sigmas with the predicted yield over 40 and 1,000 samples, and the margin of the planted fault (compare widths halved). It evaluates the committed sizes as they stand, once for each sense input (clocked comparator or ML-gated nMOS) and each release (stated setup time or replica search line), and the summary says which is better and why. `make search` also moves the sizing variables: SciPy's differential evolution (fixed seed, fixed number of generations) chooses those with the largest least slack over the rows and rewrites `design/sizes.toml`. SciPy is used here because the equations take milliseconds, and the count of generations fixes the work. `make size` also pairs each comparator sizing of `design/comparator_sizings.toml` with its cheapest strobe: the bias cell's integers (which set V_ref, k and the detector's trip point through a model fitted on the bias bench, doc/periphery.md) and the lead, chosen by the same differential evolution over whole numbers. The sizes file is left alone.

The equations take the periphery's capacitances, energies and timing from the benches of `make periphery` (doc/periphery.md). On the committed sizes the prediction misses search_energy at every corner (3.96 fJ per bit at tt against 3), search_delay at ss_hot (1.80 ns against 1.5) and search_errors_mc at every corner. search_delay and search_energy also fail at ss, 1.08 V, -40 C, outside the four corners of the prediction, where the search is slower than at ss_hot: issue 28's runs of the whole block on transistors showed it, ahead of the search bench, which is not built yet. The comparator and strobe study finds integers that hold search_errors_mc, but none that meets search_delay. Each attempt at the energy row, with its terms predicted and benched at the four corners, is recorded in doc/energy.md. The whole prediction of the committed sizes is in `design/prediction.md`.

## Repository

| Folder | Contents |
| --- | --- |
| `src/tcam` | Python package: sizes file, netlists, layout generators and the `tcam` command |
| `design` | `sizes.toml`, the device sizes that every generator reads |
| `benches` | ngspice testbenches |
| `signoff` | sign-off configuration, specification limits and the pending list |
| `rules` | our own measurement scripts for design rules |
| `verilog` | behavioural Verilog model of the array |
| `views` | LEF, symbol and other views of the array |
| `tests/cases` | small input files for the unit tests |
| `tests/fixtures` | reference files the tests compare against |
| `tests/faults` | planted faults that the checks must catch |
| `doc` | design notes: the cell (cell.md), the periphery (periphery.md), the review table (design_review.rst), the attempts at the energy row (energy.md), the storage-cell study (storage_stability.md), CI time (ci_time.md) |

Some of these folders are not filled in yet. The work that is still open is listed on `signoff/pending`.
