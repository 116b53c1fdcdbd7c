# shrubcell

shrubcell is a Python library of klayout.db layout primitives for SKY130 and IHP SG13G2. It
holds the multi-finger nMOS used for a layout-dependence study of gate resistance and fT, and
will hold the capacitively coupled chopper instrumentation amplifier built from the same
primitives on both kits.

## 1 Set-up

Two commands set up a new machine and check it.

```sh
make        # installs the Python packages, builds every SKY130 cell, prints the sweep table
make test   # pytest
```

`make all` builds every kit that has cells so far (SKY130 only at present). `.ci/run` is what CI
runs; it passes with an empty HOME (`HOME=$(mktemp -d) bash .ci/run`).

## 2 Tools

The Python packages (klayout, numpy, scipy, spicelib, pytest) come from PyPI through `make`. The
tools in the following table cannot be installed by the project and must be on the machine.

| Tool              | Version | Used for |
|-------------------|---------|----------|
| `signoff`         | 1.6     | sign-off of every design: DRC, LVS, extraction, benches, limits |
| ngspice           | 45      | simulation of the cells and benches |
| KLayout           | 0.30    | DRC deck of the kit (run by `signoff`) |
| Magic             | 8.3     | DRC, extraction (run by `signoff`) |
| netgen            | 1.5     | LVS (run by `signoff`) |
| SKY130A, SG13G2   |         | the kits under `$PDK_ROOT` |

`signoff run signoff/NAME.toml` judges one design. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which CI prints last.

## 3 Layout

The library is laid out as shown below.

| Path                    | Contents |
|-------------------------|----------|
| `shrubcell/kits/`       | kit tables: layers read from the kit's layer file, rule distances with their rule names |
| `shrubcell/draw/`       | rectangles, cut arrays and labels |
| `shrubcell/primitives/` | `mos.py`, the multi-finger, multi-island MOS |
| `shrubcell/build.py`    | the sweep cells and their table |
| `benches/sky130/`       | `od8`/`od16` attempts (`make attempts`, outside CI) and the island-gap weight bench |
| `signoff/`              | one configuration per design, the locked limits and `pending` |
| `tests/`                | pytest |
| `doc/`                  | datasheets and the design review |

Generated layouts and netlists go to `build/`, which git ignores.

## 4 Documents

The documents under `doc/` are listed below.

- Multi-finger nMOS primitive: parameters, ports, the SKY130 cell table and the `od8`/`od16` attempts
- Design review: each finding with its fix and the test or run that holds it
- CI budget: measured run times on two cores
