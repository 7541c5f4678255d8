# The cml_clkdiv block

`cml_clkdiv` is the library's routed block. It proves that the row cells place, route and pass the kit's DRC and LVS when OpenROAD builds a real block from them. Today it is the clock distribution that the divider will hang from: an input `cml_buf_1` on CK and CK_N drives two buffers, each of those drives two, and each of the four drives an output buffer onto a pair of block pins (Y0 to Y3 with their complements). A `cml_dff_1` retimes the first tree output on the input clock through its own `cml_buf_1`, and a `cml_latch_1` holds the third on the first tree stage, each onto a pair of block pins (RT and LQ with their complements). That is 12 buffers, a flip-flop and a latch. The netlist (`block/cml_clkdiv/cml_clkdiv.v`) is written by hand and also holds one fill cell of each size, so that every row cell of the library is placed. The dividers join it in step 6.

The flow is our own OpenROAD Tcl in `block/cml_clkdiv/`, run by `make block` (and so by `make`) on the platform's technology LEF and our cell LEFs. It writes ODB, DEF, the block's Verilog and a GDS with the cells' GDS merged in by the platform's `def2stream.py`, then runs the power-grid analysis. The detailed router runs with a fixed seed. A step that fails stops the build: a placement that `check_placement` refuses, any routing violation left, an unconnected grid, a missing output, a cell that the GDS merge cannot find. Two runs with 2 and 8 threads gave the same DEF.

## Floorplan

| item | value |
|---|---|
| rows | three `CmlSite` rows, N, FS, N |
| core | 248.64 µm × 68.04 µm, from (9.60, 22.68) |
| die | 267.84 µm × 113.40 µm |
| endcaps | `cml_bias_1` at both ends of every row, the right one mirrored (FN or S) |
| utilisation | 65 % (cells and endcaps over the core, fill not counted) |
| fill | 80 fill cells, four from the netlist and 76 from `filler_placement` |
| pins | 14 signal pins, all on Metal4 at the bottom edge, where the pin placer put them (Metal3 on the sides and Metal4 on the top were offered too) |

With three rows both nets have a rail shared by two rows: VEE at the bottom of row 0, VCC between rows 0 and 1, VEE between rows 1 and 2, VCC at the top of row 2. The endcaps of all three rows stand in one column at each end, so every shared rail meets two bias cells there.

The core is 2 × 3.36 µm plus eighteen strap pitches of 13.44 µm wide. Each endcap is 37.92 µm wide since the bias cell took its ΔVBE/R part, and eighteen pitches keep the row cells, the flip-flop and the latch and the endcaps under 70 % of the core. The right endcap is mirrored, so that width puts its Metal4 pins on the same strap pattern as the left one's. The floorplan snaps the core to whole rows from the die's origin, which is why the margin above and below is one row height (22.68 µm) and only 9.6 µm at the sides.

## Power grid

| layer | shape | width | pitch | joins |
|---|---|---|---|---|
| Metal3 | followpins over the cells' rails | 3.4 µm, the template's rail | row | the cells' rails, which stitch their own Metal1 |
| Metal4 | VCC and VEE straps, alternating, the die's full height | 2.0 µm | 13.44 µm per net, 6.72 µm apart | Via3 where they cross a rail of their net |
| Metal5 | over every rail | 2.0 µm | 45.36 µm per net | Via4 onto the straps |
| TopMetal1 | over every strap, block pins of VCC and VEE | 3.0 µm | 13.44 µm per net | TopVia1 onto Metal5 |

The followpins are on Metal3 only. The cells already stitch their Metal1 rails to Metal3, and followpins on Metal1 too make pdngen drop its own Via1 and Via2 arrays along every rail within the via spacing of those stitches.

The strap pitch, 13.44 µm for each net, is the rail study's pick (the rail note, `doc/rails.md`). It is one buffer width, and the bias cell's Metal4 pins fall on it.

Each `cml_bias_1` draws 3.3 mA at 1.2 times its typical current, and a shared rail meets two of them in the endcap column. The bias cell therefore brings VCC and VEE up to 2 µm Metal4 bars over its own devices, 3.36 µm and 10.08 µm from its edge, and the grid's straps lie exactly on them (see the bias note, section Metal4 pins). pdngen cuts a strap back to the last rail of its own net, which would leave the end rows' bias bars without a strap, so the straps run the die's full height.

## VB

VB is one net in the block. Inside a row it runs on each cell's Metal1 track by abutment. That track lies under the VEE rail's Metal3, so the bias cell brings VB out on a 1 µm × 2 µm Metal3 pad with a Via3 and Metal4 landing, 13.44 µm from its edge, between its VEE bar and the next VCC strap. After placement a few lines of odb Tcl (`vb.tcl`) draw one 1 µm Metal4 strap over each endcap column, from the lowest landing to the highest. The flow marks VB special, so the router leaves it alone, and fails if a column has fewer landings than rows.

## Results

From `make block`, `.venv/bin/python -m glowswing.rails build/block/cml_clkdiv` and `signoff run signoff/cml.toml` (routed check) at commit 764925a, the block with the flip-flop and the latch.

| figure | value |
|---|---|
| core area | 16917 µm² (248.64 µm × 68.04 µm), 65 % utilisation |
| placed cells | 12 buffers, a flip-flop, a latch, 6 endcaps, 80 fill |
| signal wirelength | 2091 µm (Metal2 382 µm, Metal3 828 µm, Metal4 880 µm), 133 vias |
| signoff routed | every row cell used as drawn, KLayout DRC clean, LVS 404 devices match |
| largest rail density (ladder) | 76.0 %, Metal3 of the VCC rail shared by rows 0 and 1, x = 160.5 µm |
| largest stitch cut current (ladder) | 0.031 mA |
| largest VEE difference, cell to bias cell | 3.11 mV, the latch against the right endcap of row 0 |

Every rail row is met. On the cells as first drawn, whose tail and load currents joined the rails' Metal1, the same block read 426.8 % and 0.419 mA (commit 7bbd5dc), and the first ladder model had read 3.59 mA beside the strap at x = 53.28 µm. The rail note tells how the rail was picked and what changed.

## Rail check

OpenROAD's `analyze_power_grid -enable_em` runs on VCC and VEE (`rails.tcl`) with every instance at 1.2 times its typical Liberty leakage, set by `set_pdnsim_inst_power`. A CML cell draws a constant current, so its leakage is its whole supply current. The fill cells draw nothing. The reader `glowswing.rails` turns the reports, the placed DEF and the cells' GDS with their recorded joins into the figures that the rails bench prints. signoff takes no figure from a bench command that does not read a cell's extracted netlist, so its three spec rows stay open, and `tests/test_rails.py` holds the same figures to the same limits in the meantime (`test_block_vee_drop_row` and `test_block_rail_rows`).

| figure | from | limit |
|---|---|---|
| `rail_density_pct` | our ladder of each rail (the rail note) | 100 % |
| `stitch_ma` | the same ladder, per cut | 0.4 mA |
| `vee_drop_mv` | OpenROAD's VEE voltage at each buffer and bias cell | 10 mV |
| `rail_segment_ma` | the same ladder, all layers together at the target resistances, for comparison only | none |
| `psm_segment_ma` | OpenROAD's own rail segment currents, for comparison only | none |

OpenROAD's analysis gives each instance one node at the middle of its pins and ties the cell's Metal1 and Metal3 rails together there, so a buffer's whole current enters the rail at its centre, and two facing buffers put 5 mA into one point. Its rail segment reading (4.7 mA on this block) misses a lever-rule hand sum by far more than 25 %, so the rows are judged on our own ladder, and that miss stays listed in `signoff/pending`. The ladder builds each rail from the placed DEF as Metal1 and Metal3 joined at every cell stitch, with each cell's current entering where its own layout joins the rail, read from its GDS, and every strap crossing as a sink. With every buffer in its first state, the ladder sends 3.12 mA and 1.87 mA into the two straps of the busiest bay and the lever rule 3.10 mA and 1.88 mA (`tests/test_rails.py::test_ladder_against_hand_sum`, worst side within 30 %, totals within 2 %, and `test_ladder_against_hand_sum_on_the_same_loads` on the bay's own sources, within 10 %). The VEE drop is OpenROAD's, at its own node of each instance. A numpy solve of the whole VEE grid from the DEF gives 1.38 mV for the same pair against its 1.31 mV (`test_vee_drop_against_hand_calculation`).

## What OpenROAD needed beyond a CMOS row

- A site 22.68 µm tall: the floorplan snaps the core to whole rows from the die's origin, so the margin is one row height.
- Followpins on Metal3 only, with no followpin on the layer of the cells' own rails.
- Straps to the die's edge, because pdngen trims a strap to the last rail of its own net, and with an odd number of rails one net's straps would miss an end row.
- Metal5 over the rails, because TopMetal1 runs the same way as Metal4 and pdngen joins only crossing layers. TopMetal1 had to be 3 µm wide before pdngen would place a TopVia1 on 2 µm Metal5.
- Pins fenced off the straps: the pin placer keeps the pins off a strap's metal but not off its spacing, and the router then left Metal4 spacing violations at the die's edge that it could not repair.
- VB as a special net with its strap drawn in odb, because the cells give it as a signal pin that no router should reach.
- A second `global_connect` after `filler_placement`, without which the fill cells' rails stay off VCC and VEE in the database.
- The instance currents set from the Liberty's leakage, because a CML cell has no switching power that an activity file would describe. The Liberty must then not be loaded into the analysis, which adds its own leakage to the power set per instance and so drew 2.2 times the typical current until we found it in the reports.
