# Layout cases for the own layout checks

The tests in `tests/test_checks_*.py` draw their inputs at test time with `sketch.py` beside
this note and write them to pytest's `tmp_path`. No GDS is committed. The cases are connectivity
sketches in nm on each kit's layers, not DRC-clean cells. The checks read nets, gates, taps and
MIM units, and of the rules only the diffusion spacing and the grid.

## 1 Rows

A row is written as one line of tokens, left to right. The tokens are listed below.

| Token     | Drawn |
|-----------|-------|
| `NET`     | a diffusion strip of 300 nm, with a contact to metal 1 labelled `NET` |
| `NET/NM`  | the same strip, `NM` nm long |
| `[NET]`   | a gate of 150 nm, its poly pad above the diffusion with a contact labelled `NET` |
| `\|GAP`   | the diffusion ends, and the next one starts `GAP` nm further on |
| `@W`      | the diffusion that follows is `W` nm wide (1000 nm otherwise) |

A gate whose label equals the labels of both strips beside it is a shorted dummy. Nets of one
label name are one net for the checks, so the sketches label every piece rather than route it.
`rows()` stacks rows 3 µm apart in a tap ring 500 nm outside them. The ring is of the body type
unless the case asks for another type or none, may have a gap cut into its bottom bar, and has
its label on metal 1, or on metal 2 through a via. A pMOS case has p implant on its diffusion,
an n-tap ring and an n-well around both.

The two rows of the matched structures are given below.

| Name     | Row 1 | Row 2 |
|----------|-------|-------|
| `PAIR`   | `DA [DA] DA [GA] S [GB] DB [GB] S [GA] DA [DA] DA` | `DB [DB] DB [GB] S [GA] DA [GA] S [GB] DB [DB] DB` |
| `MIRROR` | `S [S] S [G] G [G] S [G] DO [G] S [S] S` | `S [S] S [G] DO [G] S [G] G [G] S [S] S` |

## 2 MIM units

`mim()` draws units of 2 µm (or a given size) on one bottom plate (SKY130 met3, SG13G2 Metal5)
with a via (via3, Vmim) to a top plate (met4, TopMetal1) labelled with the unit's net. A unit of
the bottom plate's net is a dummy: its top plate is strapped down to the bottom plate through a
via beside the unit (via3, TopVia1), not through a label. `mim_array()` is A B over B A with
dummies on every edge; its `shift` moves the upper A unit to the right.

## 3 Cases by check

| Check      | Just inside                             | Just past                                  |
|------------|-----------------------------------------|--------------------------------------------|
| guard ring | closed ring                             | the same ring with a 5 nm gap              |
| dummies    | dummy diffusion at `difftap_space`      | the same at `difftap_space` + 5 nm         |
| centroid   | `PAIR`, `MIRROR`, `mim_array()`: 0 nm   | one of four A fingers 20 nm right, or one of two A units 10 nm right: 5 nm |

The dummy and guard ring checks are also run on the project's own nMOS row
(`MultiFinger`), as drawn, with its ring removed and with one dummy finger removed.
