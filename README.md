# shrubcell

shrubcell is a Python library of klayout.db layout primitives for SKY130 and IHP SG13G2. It
holds the multi-finger MOS (nMOS and pMOS) used for a layout-dependence study of gate resistance
and fT, the matched structures (a common-centroid pair, a current mirror and a MIM capacitor
array) with their own layout checks, and will hold the capacitively coupled chopper
instrumentation amplifier built from the same primitives on both kits.

## 1 Set-up

Two commands set up a new machine and check it.

```sh
make                # installs the Python packages, builds every SKY130 cell, runs the sweep's sign-off, prints the study table
make KIT=sg13g2     # the same on IHP SG13G2
make test           # pytest
```

The sign-off run that `make` starts ends in `SIGNOFF OPEN`, not `SIGNOFF PASS`, so the sweep
is not signed off. The rows of the reference cells that a kit cannot draw (`od8` and `od16` on
SKY130, `od16` on SG13G2) have no figure and fail, and so does the locked `rg_order_wf` goal on
SG13G2, whose figure signoff's Magic extraction cannot form (a `tool:` row). Each of these
failures is listed with its reason in `signoff/pending`, which is what makes the verdict OPEN
and not FAIL.

`make sweep` only builds the cells of `KIT` and prints their table, with both gate resistance
figures of each cell. They are also written beside the GDS and SPICE, in
`build/KIT/figures/CELL.txt`.

`make check-layout` runs the own layout checks (closed and labelled guard rings, dummy gates at
both ends of every row, centroid error of every pair of matched groups) on
`BUILD/KIT/match/gds/CELL.gds` for `cc_pair`, `cc_mirror` and `mim_array` of both kits. It prints
one line per check and cell, a `VIOLATION` line for each fault found and `check-layout: N
violation(s)` last, and fails on any violation or on a missing or unreadable GDS. Other files are
checked with `python3 -m shrubcell.checks --kit KIT GDS ...`.

`make all` builds the sweep cells and the matched structures of both kits (the structures go to
`BUILD/KIT/match/`). `signoff run signoff/match_KIT.toml` checks them, extracts them with
parasitics `c`, runs the pair offset, mirror ratio and capacitor ratio decks on the extracted
netlists (30 mismatch samples at `tt`) and plants the two check-layout faults. Both runs end
in `SIGNOFF PASS`. `signoff/pending` still holds a `tool:` row for SKY130's psd.5a, a rule
that neither deck of that kit checks and that the primitives hold themselves.

`make schematics` writes the netlists of the amplifier cells drawn in xschem
(`design/sky130/*.sch`) to `BUILD/design/sky130/CELL.spice`, and `make all` writes them too.
xschem runs in batch with `design/sky130/xschemrc`, which sources the kit's xschemrc and adds
its own folder to the symbol path, so own symbols are placed as `CELL.sym` from any folder.
Each top cell is written as a `.subckt` whose ports follow the pin order of its symbol. The
command fails, naming the schematic, where xschem fails, reports an error or cannot load a
symbol. It also fails where an instance of a subcircuit defined in the netlist carries `m=` or
`mult=`, because ngspice can drop the multiplier of a subcircuit. Such instances are repeated
instead, and own symbols have the format `@name @pinlist @symname`, which writes no multiplier.

The cells of the amplifier are listed in the following table, the top cell `ccia` last.

| Cell         | Ports, in order                                             | Contents |
|--------------|-------------------------------------------------------------|----------|
| `ch_in`      | A B YA YB P1 P2 VSS                                         | input chopper CH1, four `nfet_01v8_lvt` W=8 L=0.15 |
| `ch_fb`      | A B YA YB P1 P2 VSS                                         | feedback chopper CH3, four `nfet_01v8` W=1 L=0.15 |
| `ch_out`     | A B YA YB P1 P2 VDD                                         | output chopper CH2 (near 1.2 V), four `pfet_01v8_lvt` W=2 L=0.35 |
| `pseudo_res` | A B                                                         | two `pfet_01v8_lvt` W=0.42 L=20 in series, gate and body of each on its own outer terminal |
| `clockgen`   | CLK RST PH1 PH2 VDD VSS                                     | NOR of CLK and RST, then two inverters: PH1 is CLK or RST, PH2 its complement |
| `ota`        | INP INN OUTP OUTN PH1 PH2 VBP VCP VCN VBN VTRIM VBL VDD VSS | two-stage OTA, lvt pMOS pair into a folded cascode, `ch_out` between the stages, Miller capacitors with series resistors |
| `cmfb`       | OUTP OUTN VREF VBP VTRIM VDD VSS                            | output common-mode sense, two lvt pMOS pairs comparing OUTP and OUTN with VREF |
| `bias`       | IREF VBP VBN VCN VCP VBL VREF VDD VSS                       | IREF mirrored to VBP, one diode-loaded branch each for VBN, VBL, VCN, VCP and VREF |
| `ccia`       | VINP VINN VOUTP VOUTN CLK RST IREF VDD VSS                  | top cell, input capacitors of 100 MIM units W=7 L=7 a side, Cf of one unit, every cell above |

In every chopper, A-YA and B-YB conduct while P1 is high, and A-YB and B-YA while P2 is high.
The pMOS switches of `ch_out` conduct on a low gate, so its straight pair is driven by P2.

The sinks of `ota` reach VSS through the start-up device MZ, which VTRIM from `cmfb` turns on,
so the main sinks stay off while the common-mode trim is off. In `ccia`, the input capacitors
are the vector instances `XCIP[99:0]` and `XCIN[99:0]` with their top plate on the X node, and
xschem writes 100 lines for each. `signoff/ccia_sky130.toml` holds the amplifier's own rows on
this netlist with three design benches, which each run alone as `signoff sim
signoff/ccia_sky130.toml op --schematic --corner tt` (likewise `loop` and `core_noise`); the
same benches run at the crossings with `benches/sky130/ccia/crossings.toml`. The RST switches across Cf have their body on the X node, so
that no junction at X leaks to a rail. The netlist of `ccia` holds every subcircuit it uses.

`.ci/run` is what CI runs. It runs `make check-layout` after the build, then `signoff run`
whole on `mos_sky130`, `mos_sg13g2`, `match_sky130`, `match_sg13g2` and `ccia_sky130`, fails on any verdict
but PASS or OPEN, and passes with an empty HOME (`HOME=$(mktemp -d) bash .ci/run`). The variables `KIT` (`sky130` or `sg13g2`),
`BUILD` (one folder name, default `build`) and `DATE` are taken as written and reach each
command as one word.

## 2 Own splits

A device split of one's own is built, checked, extracted and simulated with one command,
outside CI.

```sh
make split WF=3 NF=20
```

The variables of `make split` are listed in the following table. Each value reaches the
command as one word and is never expanded by make or by the shell. A value outside the table is
refused before anything is drawn, and the message names the variable.

| Variable    | Value                                                         | Default                      |
|-------------|---------------------------------------------------------------|------------------------------|
| `WF`        | finger width, µm                                              | needed                       |
| `NF`        | finger count                                                  | needed                       |
| `KIT`       | `sky130` or `sg13g2`                                          | `sky130`                     |
| `L`         | gate length, µm                                               | the kit's minimum            |
| `ISLANDS`   | diffusion islands per finger                                  | 1                            |
| `GATE_ENDS` | `one` or `both`                                               | `one`                        |
| `DUMMIES`   | dummy gates at each end                                       | 2                            |
| `RING`      | `yes`, or `no` for a tap strip                                | `yes`                        |
| `DOGBONE`   | `yes` or `no`; `yes` on SG13G2 for islands under 0.30 µm only | `no`                         |
| `NAME`      | a letter, then letters, digits and `_`; no sweep cell's name  | from the parameters          |
| `BUILD`     | build folder of letters, digits and `_ . / -`                 | `build`                      |

A default name always carries the gate length (`w3n20_l0p15`), which no sweep cell's name
does. The run draws the split and writes its GDS, SPICE, figures and parameters under
`build/KIT/split/`, with a scratch sign-off configuration `build/KIT/split/NAME.toml`. The
configuration takes the kit's corners from the locked sweep limits and holds the split to the
study rows of the sweep cell `w2n32` (`rg_error`, `ft_error`, on SG13G2 `rg_own_error`, and
the stretch rows). `signoff run --only drc,lvs,pex,spec` then checks DRC and LVS, extracts
with `rc`, and runs the `rg` and `rf` benches at the kit's three corners, with logs in
`build/signoff/split_KIT_NAME`. The study's table is printed for each corner, and `signoff
extract` writes the netlist to simulate, `build/KIT/split/extracted/NAME.spice`.

The verdict is `SIGNOFF PARTIAL` when every row holds, and a split is never signed off. Where
a row fails, the verdict is `SIGNOFF FAIL` and `make` exits non-zero after the table and the
extracted netlist are written. Every path carries the kit and the name, so a split never
replaces another kit's. A second run of a name whose run is in progress is refused, and a
re-run of a finished name replaces its files and says so. `python3 -m shrubcell.build --wf 3
--nf 20`, with `--kit --l --islands --gate-ends --dummies --no-ring --dogbone --name`, only
draws the split and writes its views and configuration.

The output of `make split WF=3 NF=20` is shown below, from commit 38dc84f on 2026-12-25. The
run took 10.3 s on two cores (median of three fresh runs) with the package installed. This
split misses the study's `ft_error` row at `ff_cold` (10.68 % against 10 %), so its verdict
is `SIGNOFF FAIL` and make exits non-zero once the table and the netlist are written. The same
split on SG13G2 (`make split KIT=sg13g2 WF=3 NF=20`, 17.8 s) holds every row and ends in
`SIGNOFF PARTIAL`.

```text
cell            WF um   L um    NF  islands  island um   area um2  devices  Rg est ohm  Rg layout ohm
-----------------------------------------------------------------------------------------------------
w3n20_l0p15         3   0.15    20        1          3       92.6       20       34.55          26.52
Rg from /opt/pdk/sky130A/libs.tech/magic/sky130A.tech, extract section, variant ()
configuration build/sky130/split/w3n20_l0p15.toml
signoff 1.6c: split_sky130_w3n20_l0p15 (analog, sky130); logs in build/signoff/split_sky130_w3n20_l0p15
PASS  lvs          1 of 1 items passed, 1 s
PASS  pex          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 5 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
FAIL  spec         2 of 3 items passed, 6 s
        fail ft_error_w3n20_l0p15: 10.6774 % (at most 10) at ff_cold; 3 values from 9.5632 to 10.677, 2 outside
        note: stretch row rg_w3n20_l0p15, measured: 34.994 ohm (no limit) at tt; 3 values from 34.994 to 34.994
        note: stretch row rg_layout_w3n20_l0p15, measured: 26.5153 ohm (no limit) at tt; 3 values from 19.505 to 34.429
        note: stretch row ft_w3n20_l0p15, measured: 49.6856 GHz (no limit) at tt; 3 values from 38.959 to 57.558
        note: stretch row fmax_w3n20_l0p15, measured: 51.1621 GHz (no limit) at tt; 3 values from 40.776 to 62.806
        note: stretch row rn_w3n20_l0p15, measured: 73.3934 ohm (no limit) at tt; 3 values from 60.559 to 95.377
        note: the project's own commands, whose figures are taken as printed: rf_w3n20_l0p15, rg_w3n20_l0p15
        note: mismatch was not simulated
figures: w3n20_l0p15.area_um2=92.62
SIGNOFF FAIL split_sky130_w3n20_l0p15 (not signed off): 3 passed; failed: spec; not run: lock, lef, rebuilt, goals, faults
Study figures at tt
cell           Rg ext     Rg own     Rg est  Rg layout   Rg model      gm mS     Cgg fF     Cgd fF     fT GHz     fT sim   fMAX GHz     Rn ohm      gamma
---------------------------------------------------------------------------------------------------------------------------------------------------------
w3n20_l0p15      34.99      35.38      34.55      26.52       0.00      25.18       82.5       17.4       49.7       55.4       51.2       73.4       0.62

Study figures at ss_hot
cell           Rg ext     Rg own     Rg est  Rg layout   Rg model      gm mS     Cgg fF     Cgd fF     fT GHz     fT sim   fMAX GHz     Rn ohm      gamma
---------------------------------------------------------------------------------------------------------------------------------------------------------
w3n20_l0p15      34.99      35.38      34.55      34.43       0.00      19.59       81.8       16.7       39.0       43.1       40.8       95.4       0.67

Study figures at ff_cold
cell           Rg ext     Rg own     Rg est  Rg layout   Rg model      gm mS     Cgg fF     Cgd fF     fT GHz     fT sim   fMAX GHz     Rn ohm      gamma
---------------------------------------------------------------------------------------------------------------------------------------------------------
w3n20_l0p15      34.99      35.38      34.55      19.51       0.00      29.38       83.2       18.0       57.6       64.4       62.8       60.6       0.61
signoff verdict of the run: FAIL
wrote build/sky130/split/extracted/w3n20_l0p15.spice
make: *** [Makefile:83: split] Error 1
```

## 3 Study

`make` (or `make KIT=sg13g2`) runs `signoff run signoff/mos_KIT.toml` whole and then prints the
study table at every corner from the bench logs. The `rg_<cell>` bench solves the extracted gate
network, extracts the gate net from the GDS with the own extraction, and compares both with the
estimate of `shrubcell.rg`; on SG13G2 Magic's extraction gives the gate poly no resistance, and
the own extraction stands in. The `rf_<cell>` bench simulates the extracted netlist and prints gm,
Cgg, Cgd, gds, fT, fMAX, Rn and their bias. `make plots KIT=... DATE=YYYY-MM-DD`, on a committed
tree after `make study`, writes `doc/study/figures_KIT.csv` and the trend plots. It needs
matplotlib, which `make install` brings with the package, and looks for it before it writes
anything. CI does not run it. Run times are given in the CI budget document.

## 4 Tools

The Python packages (klayout, numpy, scipy, spicelib, pytest and matplotlib) come from PyPI
through `make`. The tools in the following table cannot be installed by the project and must be
on the machine.

| Tool              | Version | Used for |
|-------------------|---------|----------|
| `signoff`         | 1.6     | sign-off of every design: DRC, LVS, extraction, benches, limits |
| ngspice           | 45      | simulation of the cells and benches |
| KLayout           | 0.30    | DRC deck of the kit (run by `signoff`); the PyPI module's `klayout.pex` extracts the gate net |
| Magic             | 8.3     | DRC, extraction (run by `signoff`) |
| netgen            | 1.5     | LVS (run by `signoff`) |
| xschem            | 3.4     | schematics and netlists of the amplifier cells |
| SKY130A, SG13G2   |         | the kits under `$PDK_ROOT` |

`signoff run signoff/NAME.toml` judges one design. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which CI prints last.

## 5 Layout

The library is laid out as shown below, from the bottom up, and its imports point only down
the table. `tests/test_structure.py` holds that they form no cycle and that nothing imports
the two commands.

| Path                      | Contents |
|---------------------------|----------|
| `shrubcell/kits/`         | kit tables, loaded by name: layers read from the kit's layer file, rule distances with their rule names and sources, row geometry, resistances |
| `shrubcell/draw/`         | rectangles, cut arrays and labels |
| `shrubcell/netlist.py`    | reader of extracted SPICE netlists |
| `shrubcell/network.py`    | resistor network solver for equal terminal currents |
| `shrubcell/rg.py`         | gate resistance estimate from the drawn cell and the kit's Magic tech file |
| `shrubcell/primitives/`   | `mos.py`, the multi-finger, multi-island MOS of either polarity; `guard.py`, tap rings; `mim.py`, the MIM unit; `centroid.py`, the common-centroid pair, mirror and MIM array |
| `shrubcell/sweep.py`      | the sweep cells of the study |
| `shrubcell/structures.py` | the matched structures signed off on each kit |
| `shrubcell/splits.py`     | own splits: names, views, parameters and the scratch sign-off configuration |
| `shrubcell/extract/`      | own gate net extraction from the GDS (klayout.db and `klayout.pex`) |
| `shrubcell/study/`        | `rg` and `rf` benches, Y-parameter figures, study table |
| `shrubcell/checks/`       | own layout checks of a GDS against the kit tables: guard rings, dummies, centroid error (`make check-layout`) |
| `shrubcell/schematics.py` | `make schematics` command: xschem netlists of the amplifier cells and the own-multiplier check |
| `shrubcell/build.py`      | build command: the sweep cells and their table, the matched structures (`--match`), or one split's views |
| `shrubcell/split.py`      | `make split` command: one split built, checked, simulated and extracted |
| `benches/KIT/match_*.sp`  | pair offset, mirror ratio and capacitor ratio decks of the matched structures |
| `benches/sky130/`         | `od8`/`od16` attempts (`make attempts`, outside CI), the island-gap weight bench and the drawing-time benchmark |
| `benches/sg13g2/`         | `od8`/`od16` attempts and narrow fingers in the models (`make attempts KIT=sg13g2`, outside CI), the schematic against the extracted `w2n32` (`prelayout.py`) |
| `design/sky130/`          | xschem schematics and symbols of the amplifier cells, and their xschemrc |
| `signoff/`                | one configuration per design, the locked limits and `pending` |
| `tests/`                  | pytest; `tests/cases/` holds own inputs, `tests/faults/` the planted patches |
| `doc/`                    | datasheets, the study report and its plot script, the design review |

Generated layouts and netlists go to `build/`, which git ignores.

## 6 Documents

The documents under `doc/` are listed below.

- Multi-finger nMOS primitive: parameters, ports, the cell tables of both kits and the
  `od8`/`od16` attempts
- Layout-dependence study of multi-finger nMOS: gate resistance, RF figures and the reference's
  trends on both kits
- Matched structures: the pair, mirror and MIM array of both kits, their centroid errors and
  matching figures
- Chopper instrumentation amplifier, SKY130: blocks, devices, choices, the design-bench
  figures at each corner and crossing, open points and the offset budget
- Design review: each finding with its fix and the test or run that holds it
- CI budget: measured run times on two cores
