# Lewtile

Lewtile is a Python library of compact analog layout primitives for the IHP SG13G2 process. It draws with `klayout.db` on top of the kit's SG13_dev PCells, and every swept cell comes with a reference netlist written from its parameters alone. The first block built with it will be one stage of a 70 MHz IF VGA, after the three-stage VGA of *A Monolithic 900-MHz CMOS Wireless Transceiver* (Section 7.2.2), rebuilt around npn13G2 pairs. The findings that shaped the plan, and what covers each of them, are kept in the design review under `doc/`.

## Set-up

You need these on the machine:

- `PDK_ROOT` pointing at a folder that holds `ihp-sg13g2`
- KLayout 0.30 with its Python
- ngspice 45, Magic and Netgen
- xschem
- Python 3.11 with `venv`
- the sign-off command `signoff` on `PATH`

You do not install the Python packages yourself. `make test` creates a virtual environment in `.venv` and installs numpy, scipy, klayout and pytest into it from the project's `pyproject.toml`.

## Commands

| command | what it does |
|---|---|
| `make` | builds every layout and reference netlist under `build/` and runs `signoff run signoff/primitives.toml` |
| `make test` | installs what it needs, runs pytest and then `signoff run signoff/primitives.toml` whole, fails when either fails, and prints `signoff/pending` |
| `.ci/run` | what CI runs: installs every package it uses and calls `make test` with an empty `HOME` |

Nothing under `build/` is committed, so you rebuild it from source with `make`.

## Sign-off

`signoff` is a tool that the project needs and does not contain. The last line that it prints is the only sign-off, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list `signoff/pending`, and no release is cut while that list holds a row. The limits files `signoff/*.limits.toml` are copies of the locked specification and are never edited.

## Primitives

These primitives are built today.

| primitive | parameters | pins |
|---|---|---|
| `hbt_pair` | `nx`, the `Nx` of each npn13G2 unit (even)<br>`units` per side (2, 4 or 8)<br>`dummies` per end (at least 1)<br>`pattern`, `"1d"` (ABBA) or `"2d"` (AB/BA) | `c1`, `c2`, `b1`, `b2`, `e`, `sub` |
| `guard_ring` | `width`, `gap` and `pitch` (contact pitch) of a p+ ring around an enclosed cell | `sub`, and the enclosed cell's pins lifted |

A size outside the kit's range or grid raises an error that names the parameter. Sizes are never snapped.

## Layout of the repository

| path | contents |
|---|---|
| `lewtile/` | the library: kit access, drawing, the primitive sweep and reference netlists |
| `lewtile/primitives/` | one module per primitive |
| `benches/primitives/` | the matching benches of the primitives |
| `signoff/` | the sign-off configurations, their limits files and the pending list |
| `tests/` | pytest suites, with inputs that the project writes in `tests/cases/` and files taken from elsewhere in `tests/fixtures/` |
| `doc/` | the design review |
