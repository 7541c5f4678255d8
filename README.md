# Glowswing CML cells for IHP SG13G2

Current-mode logic cells on the npn13G2 HBT of IHP SG13G2, for the clock and data path of an optical-link front end. The cells are gdsfactory generators in Python that take Nx, tail current and swing as parameters. They sit in rows of their own site (`CmlSite`, 0.48 µm × 22.68 µm), share VCC and VEE by abutment and carry a bias rail VB on its own Metal1 track above VEE. The design notes are in `doc/`.

## Building and testing

Two commands do all the set-up, from a clean clone:

```
make          # environment, GDS, LEF, Liberty and Verilog of every cell, then the routed block
make test     # the head and wide-metal checks, pytest, then signoff run signoff/cml.toml
```

`make` creates `.venv` with Python 3.12 from the pinned `requirements.txt` (compiled from `requirements.in` by `make lock`) and installs ihp-gdsfactory 2.0.1 without its dependencies. Built files go to `build/`. The routed block `cml_clkdiv` is placed and routed by OpenROAD from our own scripts in `block/cml_clkdiv/` and lands in `build/block/cml_clkdiv/`, with its rail analysis. `make study` reruns the divider speed study at schematic level (`doc/divider_study.md`) into `build/study/`, and `make rail_study` the rail study (`doc/rails.md`); the tests run neither whole. `make views` copies the built LEF, Liberty and Verilog over the committed ones in `lef/`, `lib/` and `verilog/`, and `signoff` checks that the committed views equal a fresh build. `make kit_lvs` runs the kit's own KLayout LVS deck on every cell into `build/kit_lvs/`, beside the LVS of `signoff`.

## Sign-off

The library is signed off by `signoff`, which runs the kit's KLayout DRC, LVS against the hand-written CDL in `cdl/`, extraction, and ngspice checks of the Liberty and Verilog views and of our benches. Only a run whose last line is SIGNOFF PASS is signed off. Its routed check runs the kit's DRC and LVS on the block `cml_clkdiv`. SIGNOFF OPEN means that everything that failed is listed with its reason in `signoff/pending`, which CI prints. `signoff/cml.limits.toml` is the specification and is kept as an exact copy of the locked file.

## Known issues

A miss of the kit's rules that signoff does not show is listed here under the name of the signoff item it belongs to, with its figure. None is open.

The kit's DRC deck, and with it signoff's drc, abutment and routed checks, does not find two wide lines closer than M1.e, M2.e to M5.e or their f rules allow. `make wide_space`, part of `make test`, checks those rules in every cell, in abutted rows and in the routed block (the library note, section Space beside wide metal), and passes only when it prints `wide_space = 0 failing`.

## Tools

| tool | used for |
|---|---|
| `signoff` | sign-off of every cell and view |
| Python 3.12 | the generators, LEF writer, characteriser and bench scripts |
| KLayout 0.30 | the kit's PCells (npn13G2 from SG13_dev), DRC, and the kit's LVS deck in `make kit_lvs` |
| Magic, Netgen | extraction and LVS inside `signoff` |
| OpenROAD 26Q2 | placement, power grid, routing and rail analysis of the block |
| OpenROAD-flow-scripts (`$FLOW_HOME`) | the ihp-sg13g2 platform's technology LEF and its KLayout DEF-to-GDS merge |
| ngspice 45 | benches and characterisation, on the kit's models |
| IHP SG13G2 PDK | in `$PDK_ROOT/ihp-sg13g2` |

## Repository

| folder | holds |
|---|---|
| `glowswing/` | technology constants, primitives, row template, cells, LEF and Verilog writers |
| `cdl/` | hand-written schematics |
| `lef/`, `lib/`, `verilog/` | committed views, rebuilt and compared on every sign-off |
| `characterise/` | the Liberty characteriser |
| `benches/` | ngspice decks and their scripts |
| `block/` | the routed block's hand-written netlist and OpenROAD scripts |
| `signoff/` | configuration, limits and the pending list |
| `doc/` | design notes and the design review table |
| `tests/` | pytest tests, with `cases/` for inputs we write, `fixtures/` for files from elsewhere, `faults/` for planted faults |
