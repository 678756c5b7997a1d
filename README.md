# leakmux

leakmux is a library of low-leakage standard cells for the IHP SG13G2 process. Every cell is drawn on the sg13g2_stdcell template, so it abuts the kit's own cells and routes beside them in the same rows. A Python generator draws every shape of the layout from the kit's rule values. Each cell is designed to leak less in standby than its kit neighbour at equal drive.

## What you need

You need the IHP kit ihp-sg13g2 under `$PDK_ROOT`, and these commands on your PATH:

- python3, version 3.11 or later
- ngspice, magic, netgen and klayout
- `signoff`, the sign-off command, which the project needs and does not ship

The Python packages are gdstk, networkx, ortools (whose model builder holds the cell router's model), python-sat (the SAT solver that searches it) and pytest, all served on PyPI. The Makefile installs them into its own virtual environment, so you do not install them yourself.

## Building and testing

On a fresh machine, these two commands do all of the set-up:

```
make library
make test
```

`make library` creates the virtual environment in build/venv, installs the package in it, and runs `leakmux build`, which builds every cell listed in signoff/leakmux.toml, two at a time, and prints each cell's width, CPU time and peak memory. lm_saff_1 alone takes about six minutes. GDS goes to build/gds and LEF to build/lef. To build only some cells, run `build/venv/bin/leakmux build lm_mux2_1`.

`make test` runs pytest and the whole `signoff run signoff/leakmux.toml` on what `make library` built last, and then prints signoff/pending; run `make library` first after any change. It fails if pytest or `signoff` fails. The last line that `signoff` prints is its verdict. Only SIGNOFF PASS is a signed-off result. SIGNOFF OPEN means that everything failing is listed in signoff/pending.

`make saff-bench` runs the schematic testbench of the flip-flop lm_saff_1 at tt and ss (doc/saff.rst).

`make extract` writes the extracted netlists with `signoff extract`, and `make clean` removes build/. `leakmux build` writes LEF to build/lef; after a layout change, run `make views` to copy it over the committed lef/, which the sign-off's rebuilt check compares with each new build. CI runs `.ci/run`, which checks the tools and the kit, then runs the same make targets and prints the time of each stage.

## Cells

The supply pins are VDD and VSS on every cell.

| cell | function | pins | kit neighbour | width (um) | kit width (um) |
|---|---|---|---|---|---|
| lm_mux2_1 | X = S ? A1 : A0 | A0 A1 S X | sg13g2_mux2_1 | 5.76 | 4.80 |
| lm_einvn_1 | Z = !A while TE_B = 0, else high impedance | A TE_B Z | sg13g2_einvn_2 | 4.80 | 4.32 |
| lm_xor2_1 | X = A ^ B, pass-gate core and output inverter | A B X | sg13g2_xor2_1 | 5.28 | 3.84 |
| lm_saff_1 | sense-amplifier flip-flop, Q and QN on the rising CLK edge | CLK D Q QN | sg13g2_dfrbp_1 | 17.76 | 13.92 |

The widths are those that `leakmux build` prints and writes into the LEF SIZE; every cell is 3.78 um high. signoff/pending lists the cells that are not built yet and the requirements that are not met yet.

## Documents

- doc/generator.rst: how the generator places, routes and compacts a cell, and its limits.
- doc/leakage.rst: how standby leakage is defined and compared with the kit.
- doc/saff.rst: the flip-flop lm_saff_1, its sizing and its schematic testbench.
- doc/design_review.rst: the findings of the design reviews and the test or run that covers each.

## Source tree

| path | contents |
|---|---|
| src/leakmux/ | the generator package (rule table, layout, command line) |
| tech/sg13g2_rules.toml | the rule table, generated from the kit by tools/make_rules.py |
| cells/ | the CDL netlist and generator call of each cell |
| lef/ | the LEF of each cell |
| verilog/ | the Verilog model of each cell |
| benches/ | simulation testbenches (the flip-flop's schematic bench) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, with own inputs in tests/cases and fault patches in tests/faults |
| doc/ | documents, including the table of the design review and how each finding is covered |
