# shrubcell

shrubcell is a Python library of klayout.db layout primitives for SKY130 and IHP SG13G2. It
holds the multi-finger nMOS used for a layout-dependence study of gate resistance and fT, and
will hold the capacitively coupled chopper instrumentation amplifier built from the same
primitives on both kits.

## 1 Set-up

Two commands set up a new machine and check it.

```sh
make                # installs the Python packages, builds every SKY130 cell, signs off the sweep, prints the study table
make KIT=sg13g2     # the same on IHP SG13G2
make test           # pytest
```

`make sweep` only builds the cells of `KIT` and prints their table, with both gate resistance
figures of each cell. They are also written beside the GDS and SPICE, in
`build/KIT/figures/CELL.txt`.

`make all` builds the cells of both kits. `.ci/run` is what CI runs; it signs off
`mos_sky130` and `mos_sg13g2` whole and passes with an empty HOME
(`HOME=$(mktemp -d) bash .ci/run`).

## 2 Own splits

A device split of one's own is built, checked and extracted with one command, outside CI. `WF`
and `NF` are needed; `KIT`, `L`, `ISLANDS`, `GATE_ENDS`, `DUMMIES`, `RING=no`, `DOGBONE=yes` and
`NAME` are optional and take the primitive's defaults. The same build is
`python3 -m shrubcell.build --wf 3 --nf 20`, with `--kit --l --islands --gate-ends --dummies
--no-ring --dogbone --name`, and refuses what the primitive refuses. On SG13G2 an island under
0.30 µm is drawn only with `DOGBONE=yes`, for example
`make split KIT=sg13g2 WF=1.5 NF=6 ISLANDS=6 DOGBONE=yes`.

```sh
make split WF=3 NF=20
```

The split's GDS and SPICE go to `build/KIT/split/`, beside a scratch sign-off configuration
that includes the kit's locked sweep limits. The run checks DRC, LVS and extraction only, so its
verdict is `SIGNOFF PARTIAL`, and a split is never signed off. The extracted netlist,
`build/extracted/NAME.spice`, is the one to simulate. The output below is from commit 497b0bc
on 2026-12-25, where the run took 7.2 s with the package already installed.

```text
cell            WF um   L um    NF  islands  island um   area um2  devices  Rg est ohm  Rg layout ohm
-----------------------------------------------------------------------------------------------------
w3n20               3   0.15    20        1          3       92.6       20       34.55          26.52
Rg from /opt/pdk/sky130A/libs.tech/magic/sky130A.tech, extract section, variant ()
configuration build/sky130/split/w3n20.toml
signoff 1.6c: split_w3n20 (analog, sky130); logs in build/signoff/split_w3n20
PASS  lvs          1 of 1 items passed, 1 s
PASS  pex          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 4 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
figures: w3n20.area_um2=92.62
SIGNOFF PARTIAL split_w3n20 (not signed off): 3 passed; not run: lock, lef, spec, rebuilt, goals, faults
wrote build/extracted/w3n20.spice
```

A split may not take the name of a sweep cell, because both would be extracted to the same file.
The study benches run on the sweep cells only, so a split gets its gate resistance estimate from
the build but no rf figures.

## 3 Study

`make` (or `make KIT=sg13g2`) runs `signoff run signoff/mos_KIT.toml` whole and then prints the
study table at every corner from the bench logs. The `rg_<cell>` bench solves the extracted gate
network, extracts the gate net from the GDS with the own extraction, and compares both with the
estimate of `shrubcell.rg`; on SG13G2 Magic's extraction gives the gate poly no resistance, and
the own extraction stands in. The `rf_<cell>` bench simulates the extracted netlist and prints gm,
Cgg, Cgd, gds, fT, fMAX, Rn and their bias. `make plots KIT=... DATE=YYYY-MM-DD`, on a committed
tree after `make study`, writes `doc/study/figures_KIT.csv` and the trend plots; it needs
matplotlib (`python3 -m pip install matplotlib`), which CI does not use. Run times are given in
the CI budget document.

## 4 Tools

The Python packages (klayout, numpy, scipy, spicelib, pytest) come from PyPI through `make`. The
tools in the following table cannot be installed by the project and must be on the machine.

| Tool              | Version | Used for |
|-------------------|---------|----------|
| `signoff`         | 1.6     | sign-off of every design: DRC, LVS, extraction, benches, limits |
| ngspice           | 45      | simulation of the cells and benches |
| KLayout           | 0.30    | DRC deck of the kit (run by `signoff`); the PyPI module's `klayout.pex` extracts the gate net |
| Magic             | 8.3     | DRC, extraction (run by `signoff`) |
| netgen            | 1.5     | LVS (run by `signoff`) |
| SKY130A, SG13G2   |         | the kits under `$PDK_ROOT` |

`signoff run signoff/NAME.toml` judges one design. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which CI prints last.

## 5 Layout

The library is laid out as shown below.

| Path                    | Contents |
|-------------------------|----------|
| `shrubcell/kits/`       | kit tables: layers read from the kit's layer file, rule distances with their rule names and sources, row geometry, resistances |
| `shrubcell/draw/`       | rectangles, cut arrays and labels |
| `shrubcell/primitives/` | `mos.py`, the multi-finger, multi-island MOS |
| `shrubcell/build.py`    | the sweep cells and their table, and own splits |
| `shrubcell/rg.py`       | gate resistance estimate from the drawn cell and the kit's Magic tech file |
| `shrubcell/extract/`    | own gate net extraction from the GDS (klayout.db and `klayout.pex`) |
| `shrubcell/study/`      | extracted netlist reader, resistor network solver, `rg` and `rf` benches, study table |
| `benches/sky130/`       | `od8`/`od16` attempts (`make attempts`, outside CI), the island-gap weight bench and the drawing-time benchmark |
| `benches/sg13g2/`       | `od8`/`od16` attempts and narrow fingers in the models (`make attempts KIT=sg13g2`, outside CI) |
| `signoff/`              | one configuration per design, the locked limits and `pending` |
| `tests/`                | pytest |
| `doc/`                  | datasheets, the study report and its plot script, the design review |

Generated layouts and netlists go to `build/`, which git ignores.

## 6 Documents

The documents under `doc/` are listed below.

- Multi-finger nMOS primitive: parameters, ports, the cell tables of both kits and the
  `od8`/`od16` attempts
- Layout-dependence study of multi-finger nMOS: gate resistance, RF figures and the reference's
  trends on both kits
- Design review: each finding with its fix and the test or run that holds it
- CI budget: measured run times on two cores
