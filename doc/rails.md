# Supply rails

A CML cell draws a constant current, and it draws it in clusters: a buffer's five load strips join VCC within 3.5 µm and its tail's RE joins VEE in one place. Two rows share each VCC and VEE rail, so two facing cells put their clusters side by side, and the straps of the block's grid take that current out of the rail at one point every strap pitch. This note picks the rail that carries it. The rail is held to the process specification's own densities (section 2.15): in every piece of every layer of a rail, at most 1 mA per µm of width in Metal1 and 2 mA per µm in Metal2 to Metal5, at 1.2 times the typical current. The layers of a rail share the current by their conductance, so each layer is judged at the sheet-resistance corner that loads it most, and each stitch or join cut carries at most 0.4 mA.

## The ladder

`glowswing.rails.ladder` solves one rail as a resistor network along x. Each layer of the rail is a chain of resistors between the points where something happens: a stitch or via array joins two layers, a cell's join draws current, or a strap's Via3 array takes it out of the top layer (held at 0 V). A piece of a layer between two such points is a segment, and its current is judged against its layer's allowed current, so the figure is `rail_density_pct`, the largest segment current as a percentage of its layer's allowance.

| input | source |
|---|---|
| sheet resistance | process specification section 2.13: Metal1 85 to 135 mΩ/□, Metal2 to Metal5 73 to 103 mΩ/□ |
| cut resistance | section 2.14: 5 to 20 Ω for Via1 to Via4 |
| corners | each layer at its lowest sheet resistance with the others at their highest, and the cuts at 5 Ω and at 20 Ω, so 2 × layers corners |
| joins | each cell's GDS, read for where it joins each rail, with the current that its generator recorded for each join |
| currents | 1.2 times the typical Liberty current of each instance, shared over the cell's joins as recorded |

Every generator records each join it draws with its nominal current (`template.record_join`), and the build writes them beside the GDS as `CELL.joins.json`. A substrate tie records none. A load records the tail current only in the static state that turns its side on (state `A` or `A_N` for the buffer), and states of independent latches go in groups (`M:Q`, `S:Q`), so the ladder takes, for every segment, the worst choice of every cell's state. It does that exactly by superposition, one solve per cell and state, because the network is linear. The reader refuses a drawn join that no record covers and a record with no join, so a new join can't be left out.

The ladder's split between layers was compared with a hand calculation: 2 mA injected a quarter of the way between two straps on 1 µm Metal1 and 2 µm Metal3, shorted together at the source and the straps, sends 1.5 mA left, 37.7 % of it in Metal1 at the corner that loads Metal1 most (`tests/test_ladder.py::test_layers_share_by_conductance`, to 0.01 %). The worst-state superposition was compared with all eight assignments of three two-state cells solved one by one (`test_worst_state_against_every_assignment`).

## The block on the first rail

The first rail build is 1.0 µm Metal1 under 2.0 µm Metal3, stitched by one Via1 and one Via2 every 1.92 µm. The buffer's loads and RE join its Metal1. `make block` and `.venv/bin/python -m glowswing.rails build/block/cml_clkdiv` at commit 7bbd5dc (the cells and block are those of d365c0e, with the joins recorded) give:

| figure | first model | corrected model | limit |
|---|---|---|---|
| rail segment, all layers | 3.59 mA, VCC beside the strap at x = 53.28 µm | 4.11 mA | (2.6 mA, the old rule) |
| `rail_density_pct` | | 426.8 %, Metal1 of the shared VCC rail at x = 58.8 µm, 4.27 mA | 100 % |
| `stitch_ma` | 0.27 mA | 0.419 mA, a stitch of tree_2 at x = 67.44 µm | 0.4 mA |
| `vee_drop_mv` | 1.31 mV | 1.31 mV (OpenROAD's, unchanged) | 10 mV |

The first model spread a cell's current evenly over its joins and took the cuts at the technology LEF's 20 Ω. With the tail's current at its RE join, each load carrying the whole tail in its state, and the cuts at 5 Ω, the block fails both rows. The densest piece lies among the load joins of out_3 and tree_3, where the two facing buffers put their loads' 5 mA into 1 µm of Metal1, and Metal1 reaches Metal3 only through 40 Ω stitches. The block of d365c0e is kept as a test case that the rule must fail (`tests/test_rails.py::test_block_before_the_rule_fails_it`, on a copy of its DEF, instance list and joins in `tests/fixtures/rails/block_d365c0e/`).

## The study

`make rail_study` runs `benches/rail_study.py` on two facing rows of one cell, abutted, along a shared rail, at every strap offset in 0.48 µm steps and at strap pitches of 13.44 µm, 10.08 µm and 6.72 µm (same net). The end cells of each row are not judged, because a block has neighbours there. The loads are:

| load | current at 1.2 × nominal | joins |
|---|---|---|
| `cml_buf_1` as drawn | 2.49 mA | its own, into Metal1 |
| `cml_buf_1` lifted | 2.49 mA | the same places, taken into the top layer through two rows of Via2 columns in the cell's own half |
| `cml_latch_1` sketch, 33.60 µm | 4.5 mA | loads 2.7 mA each state, tail 2.7 mA, two followers 0.9 mA on each rail, all into the top layer |
| `cml_dff_1` sketch, 57.60 µm | 7.2 mA | two latch cores in independent states and two shared followers |
| `cml_div2_1` sketch, 73.92 µm | 8.4 mA | the flip-flop and a 1.2 mA output stage at its right end |

The sketches put each tail, load group and follower where the divider study's floorplan puts its devices, one 6.72 µm column each. They are not the drawn cells, and each drawn cell gets the same test in its own step.

The candidate builds keep the 22.68 µm height and the stitches. The table gives the worst figure over every offset, over the lifted buffer and the three sketches (the buffer as drawn is given apart), from `make rail_study JOBS=8` at commit 7bbd5dc (3 min 29 s, with a sign-off run beside it).

| build | layers | drawn buffer, 13.44 µm | lifted loads, 13.44 µm | 10.08 µm | 6.72 µm | worst stitch cut |
|---|---|---|---|---|---|---|
| first | Metal1 1.0, Metal3 2.0 | 329 % | 142 % | 124 % | 106 % | 0.060 mA |
| short Metal1 | Metal1 1.0 stopping 0.24 µm short of each cell edge, Metal3 2.0 | 279 % | 142 % | 124 % | 106 % | 0.054 mA |
| Metal2 | Metal1 1.0, Metal2 1.0, Metal3 2.0, stitched layer to layer | 318 % | 141 % | 124 % | 106 % | 0.104 mA |
| Metal2 with arrays | the same, with two Via2 between Metal2 and Metal3 every 0.96 µm | 320 % | 138 % | 122 % | 105 % | 0.073 mA |
| Metal2, short Metal1 | both | 272 % | 138 % | 122 % | 105 % | 0.074 mA |
| Metal3 2.6 | Metal1 1.0, Metal3 2.6 | 329 % | 109 % | 95 % | 81 % | 0.047 mA |
| Metal3 3.0 | Metal1 1.0, Metal3 3.0 | 329 % | 95 % | 83 % | 71 % | 0.041 mA |
| Metal3 3.0, short Metal1 | | 278 % | 95 % | 83 % | 71 % | 0.037 mA |
| Metal3 3.0 and Metal2 | Metal1 1.0, Metal2 1.0 with arrays, Metal3 3.0 | 319 % | 93 % | 82 % | 70 % | 0.053 mA |
| **Metal3 3.4** | Metal1 1.0, Metal3 3.4 | 328 % | **84 %** | 73 % | 62 % | 0.037 mA |

Three things follow. A buffer whose loads and tail join Metal1 fails on every build by about three times, whatever is added above: the current enters 1 µm of Metal1 in a few µm and leaves it through 40 Ω stitches, so Metal1 beside the joins carries most of it. Once the joins go straight into the top layer, the top layer is what counts, because a strap's Via3 array lands on Metal3 alone, so beside a strap the whole segment current is in Metal3 whatever runs under it. A Metal2 layer or Metal1 cut short at the cell edge changes the lifted figures by 4 points at most. And the worst segment current of two facing rows, all layers together, is 5.6 mA to 5.7 mA at 13.44 µm for every lifted load, because each cell may sit in the state that sends its load current towards the same strap. A denser grid cuts it to 4.4 mA to 5.0 mA at 10.08 µm and 3.5 mA to 4.3 mA at 6.72 µm.

## The pick

The rail is 1.0 µm Metal1 under 3.4 µm Metal3, stitched as before, at a strap pitch of 13.44 µm for each net. Every tail and load current goes into the Metal3 through Via2 arrays in the cell's own half of the rail, two rows deep, and no tail or load current joins the rail's Metal1. On that rail the lifted buffer reads 84 % and the three sketches 81 % to 82 % at the worst offset, each stitch cut carries at most 0.037 mA and each join cut at most 0.23 mA, so every figure holds with at least 16 % to spare. `tests/test_rail_study.py::test_picked_build_holds_every_load` runs that sweep on every test run.

We kept the 13.44 µm pitch rather than 3.0 µm of Metal3 at a denser grid, because the bias cell's Metal4 bars sit on that pattern and the straps already take 30 % of Metal4, which the block also routes on. 3.0 µm at 13.44 µm held every load too, but with 5 % to spare on the buffer. The wider rail costs 0.7 µm of pin height at each edge: signal pins, which keep one track clear of the Metal3, then span y = 2.18 µm to 20.50 µm. The grid's Metal3 followpins widen to 3.4 µm with it.

## The redrawn cells and the block

The template now draws the picked rail, and `cml_buf_1` and `cml_bias_1` take every tail and load current into the Metal3 through Via2 rows 0.67 µm and 1.08 µm from the edge. The buffer's RE drop holds 20 cuts and each load group 22, and the frame leaves out the stitches that those drops would meet, eight of the buffer's fourteen. Each row cell is tested the way the study loads it (`tests/test_cell_rails.py`), two rows of it facing at every offset of the 13.44 µm pitch, at 1.2 times its typical Liberty current:

| cell | VCC rail | VEE rail | worst stitch cut |
|---|---|---|---|
| `cml_buf_1` | 83.8 % | 62.9 % | 0.024 mA |
| `cml_bias_1` | 67.2 % | 56.7 % | 0.022 mA |

The fill cells record no current. The bias cell is an endcap and never abuts itself, but it passes all the same, with its bars left off the straps. On the block rebuilt from these cells, with the flip-flop and the latch of step 5, `make block` and `.venv/bin/python -m glowswing.rails build/block/cml_clkdiv` at commit 764925a give:

| figure | value | limit |
|---|---|---|
| `rail_density_pct` | 76.0 %, Metal3 of the VCC rail shared by rows 0 and 1, x = 160.5 µm | 100 % |
| `stitch_ma` | 0.031 mA | 0.4 mA |
| `vee_drop_mv` | 3.11 mV | 10 mV |
| `rail_segment_ma` | 5.17 mA, all layers together | none |

With the currents entering Metal3, the ladder also meets the lever rule within 1 % on the busiest bay, on that bay's own sources and on every source of the rail (`tests/test_rails.py::test_ladder_against_hand_sum_on_the_same_loads` and `test_ladder_against_hand_sum`), where Metal1 joins had pushed the sides 11 % to 41 % apart. In the block of commit 764925a that bay loads both straps within 0.3 % (2.489 and 2.497 mA by hand, 2.500 and 2.485 mA on the ladder), so `test_ladder_against_hand_sum`, which also asks for the same side to carry more, is a listed miss there while the totals and the larger side agree within 1 %.

## What this does not cover

- The sketches stand in for cells not yet drawn, so the latch, flip-flop and divider get the per-cell test on their own layouts in steps 5 and 6.
- Both rows' cells are in line, which is the worst case for facing clusters. Rows out of line are covered only through the block's own check.
- The densities are taken on drawn widths. The line width delta (section 2.13, down to −56 nm for Metal3) would take the 84 % to 85 %.
- The Via3 arrays under the straps are taken as ideal sinks, and the straps themselves, Metal5 and TopMetal1 are not judged. The VCC drop is not judged either.
- Base currents are left out of the recorded joins. A tail's base takes 4.2 µA from VB at the typical corner and up to 11.1 µA at the slow corner, 3.15 V and 125 °C (the bias note, section Tails on one endcap), 0.2 % to 0.6 % of a tail.
