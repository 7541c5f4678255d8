# Glowswing CML cells

The library holds current-mode logic cells on the npn13G2 HBT of IHP SG13G2. Every CML pin sits at one level: a high is VCC and a low is VCC − 300 mV, so any output can drive any input. Each cell steers a tail current of 2 mA through a differential pair into rppd loads, and every tail takes its current from the VB rail that a `cml_bias_1` at the end of the row drives. One `cml_bias_1` can feed at most 27 `cml_buf_1` tails (the bias note, section Tails on one endcap).

## Row template

Cells sit on `CmlSite`, 0.48 µm × 22.68 µm. The rails are shared by abutment and rows alternate N and FS, so VB always lies next to VEE.

| item | drawing |
|---|---|
| VCC, VEE | 1.0 µm Metal1 under 3.4 µm Metal3, centred on the top and bottom edges |
| rail stitches | Via1, a 0.43 µm × 0.34 µm Metal2 pad and Via2, on tracks 1, 5, 9 … of each cell, except where a current join's Metal2 would meet them |
| current joins | Via2 rows 0.67 µm and 1.08 µm from the edge, from the cell's own Metal2 into the rail's Metal3 |
| VB | 0.30 µm Metal1 from y = 0.72 µm to 1.02 µm, full width |
| signal pins | Metal2 on the 0.48 µm tracks (x = 0.24 + 0.48 k), from y = 2.18 µm to 20.50 µm |

Each rail is shared with the flipped row beside it, so a cell draws its stitches and any other cut or Metal2 in the rail only in its own half, 0.12 µm or more from the edge. A cell's wide Metal2 drop onto the rail can face the other row's over several µm, so the two rows' Metal2 keeps the 0.24 µm that M2.e asks beside a line wider than 0.39 µm, and their cuts keep the Via1 spacing, whatever cells face each other. The stitch pad is wide and low so that Metal2 dropping onto VB keeps 0.21 µm to it, and cells under three sites wide have no stitch.

Every tail and load current reaches its rail on the cell's own Metal2 (crossing the VB track on the VEE side) and enters the rail's Metal3 through Via2 rows in the cell's own half. No tail or load current enters the rail's Metal1, so two facing rows of any of our cells hold the process specification's density in every layer of the rail (the rail note, `doc/rails.md`). The frame leaves out a stitch whose pad would meet such a join. Substrate ties, which carry no current, still land on the Metal1 through Via1. Each generator records the current of every join it draws, and the build writes them beside the GDS as `CELL.joins.json` for the rail check.

## Cells

| cell | function | ports | HBTs | size (µm) |
|---|---|---|---|---|
| `cml_buf_1` | Y = A | A, A_N, Y, Y_N, VB, VCC, VEE | 4 | 13.44 × 22.68 |
| `cml_latch_1` | Q follows D while CK is high, holds while CK is low | D, D_N, CK, CK_N, Q, Q_N, VB, VCC, VEE | 9 | 38.40 × 22.68 |
| `cml_dff_1` | Q takes D at the rising edge of CK | D, D_N, CK, CK_N, Q, Q_N, VB, VCC, VEE | 16 | 58.56 × 22.68 |
| `cml_bias_1` | VB for its row | VB, VCC, VEE | 5 | 37.92 × 22.68 |
| `cml_fill_1`, `_2`, `_4`, `_8` | rails only | VB, VCC, VEE | 0 | 0.48 to 3.84 × 22.68 |
| `cml_primitives` | gallery of the primitives, not a row cell | 41 terminals | 15 | 248.14 × 17.54 |

### cml_buf_1

The pair Q1 and Q2 switches the tail into one of two loads of 150 Ω (five 750 Ω rppd strips each). The pins of each pair stand two free tracks apart about the centre line (A and Y_N on track 12, A_N and Y on track 15), which took the typical delay at fan-out of one from 2.56 ps to 2.46 ps and the slow one from 3.41 ps to 3.29 ps (sign-off runs at commits b6265b1 and c537358). Between the pair's emitters and the tail Q4 sits a diode-connected HBT Q3. It drops the tail's collector by one VBE, because with both inputs at the VCC level the tail would otherwise see 2.1 V across it at 3.15 V and 125 °C, over the 1.6 V limit. The tail's RE is 100 Ω, four 400 Ω strips.

The generator `cml_buf(nx, tail_ma, swing_mv)` derives RL = ΔV/I and RE = (VB − VBE(I/Nx))/I, where VB = VBE(2 mA) + 0.2 V is the rail that every cell shares. VBE(I) comes from a table of the kit's model (`glowswing/vbe_table.py`, written by `python -m benches.vbe_table`), 0.870 V at 1 mA and 0.908 V at 2 mA, not from a logarithm off the 2 mA figure, which put a 1 mA tail 10 % high. Every strip is sized for the worst current that simulation gives its parameter set on `cml_bias_1` (`glowswing/worst_table.py`, written by `python -m benches.parameter_sets --write`), and never for less than 1.2 times nominal. A set not simulated yet takes the share of the nearest simulated one.

| parameter set | typical, 3.0 V, 25 °C | against the buffer's tail | worst, bcs resistors, 3.15 V, 125 °C |
|---|---|---|---|
| buffer tail, 2 mA | 2.083 mA | | 2.394 mA |
| latch tail, 2.25 mA | 2.327 mA | 1.117 (1.125) | 2.668 mA |
| output stage, 1 mA | 1.065 mA | 0.511 (0.500) | 1.244 mA |
| clock follower pull-down, 0.75 mA | 0.748 mA | | 0.907 mA |

The bias cell sets its tails 4 % high at the typical corner, so each tail is held to its nominal share of the buffer's own tail on the same VB, within 3 % (`tests/test_parameter_sets.py`, figures from `python -m benches.parameter_sets` at commit 6e78d3a). The stage and the follower reach more than 1.2 times nominal at worst, so their strips are sized for 1.244 and 1.209 times. The buffer's strips are unchanged. Deriving RE from the rail keeps a wider tail at its current: with Nx = 2 a fixed 0.2 V/I would give 2.31 mA instead of 2 mA. The generator refuses a swing outside 250 mV to 380 mV, a current that breaks ICMAX, and any set whose devices do not fit the 28-site frame. Only the default set (Nx = 1, 2 mA, 300 mV) is drawn and signed off today.

### cml_latch_1

The latch is series-gated. Its data pair Q1 and Q2 and its cross-coupled hold pair Q3 and Q4 share the loads, and the clock pair Q5 and Q6 under them steers the tail Q7 to the data pair while CK is high and to the hold pair while CK is low. Two emitter followers F1 and F2, each with an rppd pull-down, put the clock pair one VBE under the data level. The cell is drawn at the divider study's design point: a 2.25 mA tail at Nx = 1, 350 mV of swing and 0.75 mA followers.

| device | role | drawn as |
|---|---|---|
| Q1, Q2 | data pair, on CKF | npn13G2, Nx = 1 |
| Q3, Q4 | hold pair, cross-coupled, on CKF_N | npn13G2, Nx = 1 |
| Q5, Q6 | clock pair | npn13G2, Nx = 1 |
| Q7 | tail | npn13G2, Nx = 1, RE = 85.4 Ω as five 0.5 µm × 0.565 µm strips |
| RL | loads, 155.6 Ω a side | three 0.8 µm × 1.185 µm strips a side |
| F1, F2 | clock followers on CK and CK_N | npn13G2, Nx = 1, 2.66 kΩ pull-down as one 0.8 µm × 8.025 µm strip |

The latch is five HBT columns and a 4.80 µm column for the two pull-downs, 80 sites (38.40 µm). From the left, the upper tier holds Q1, Q3, Q4 and Q2 and the lower tier Q7, Q6, Q5 and F1, with F2 past the pull-downs. The two collectors of each latch node stand side by side under that node's load (Q1 and Q3 under the Q_N load, Q4 and Q2 under the Q load), so the tail current of either pair runs straight up into the load's own Metal2 bar and no latch node carries it sideways. The data pair's common emitter joins its two ends of the latch through a 1.35 µm Metal3 bar between the tiers, and the hold pair's common emitter is a short Metal3 bar over Q3 and Q4. The bases of Q3 and Q4 reach the other node on thin Metal3 in two bands 1.4 µm apart above the upper tier, and the two follower nodes run under the lower tier 1.3 µm apart, so the two nodes of a pair never run side by side. Each follower's own current reaches its pull-down along 0.5 µm of its track and four Via2. All three pin pairs stand on tracks 27 and 52, symmetric about the centre line with 24 tracks between them.

The generator `cml_latch(nx, tail_ma, swing_mv, follower_ma)` derives RL, RE and the pull-down as the buffer's does, with the follower's pull-down taken from VBE at its current with its base at the middle of the levels (VCC − 0.15 V), and sizes every strip for the simulated worst current of its parameter set. It refuses a swing outside 250 mV to 380 mV before drawing, counting the loads as their strips are drawn, and a current over ICMAX in a tail or a follower. Only the library's set draws today: a tail of 1 mA leaves RE too long to fit under the tail, and Nx = 2 leaves no room for the tail's base leg beside RE.

### cml_dff_1

The flip-flop is two latches on one pair of clock followers. The master's clock pair takes CKF_N, so it is transparent while CK is low, and the slave's takes CKF, so Q takes D at the rising edge of CK (design review finding 1). F1 drives the master's hold pair and the slave's data pair, F2 the master's data pair and the slave's hold pair.

The master is the latch's four columns from the left edge, the slave the same four columns mirrored from the right edge, and the 4.80 µm pull-down column stands between them with F1 and F2 on either side: 122 sites (58.56 µm), within the plan's 60 µm for two latches and their followers. The master's Q load pair faces the slave's across the pull-downs. The master's Q_N reaches the slave's D_N along the band of the master's own cross route, and the master's Q reaches the slave's D at the far edge in the highest band. The four bands are ordered so that the two nodes of one latch are never neighbours. The pins stand on tracks 56 and 65, inside the pull-down column and symmetric about the centre line.

A slow clock edge leaves master and slave transparent together, and a flip-flop wired as a toggle then runs round more than once in a clock period (design review finding 24). The characteriser finds that edge on the extracted flip-flop, its Q_N back to D, at 1 GHz with 0.5 ps steps: 59.2 ps at the typical corner and 56.3 ps at the slow one, 20 % to 80 %. CK and CK_N of both cells carry a max_transition of 0.7 times that, 41 ps and 39 ps, and the clock's slew index ends there. `tests/test_characterise_sequential.py::test_committed_clock_limit_on_the_extracted_flip_flop` runs the extracted flip-flop at the committed limit, where it toggles once a period, and just past the failing edge, where it must toggle more.

### Headroom of the latch and flip-flop

The stress bench holds every HBT of both cells in every static state of data and clock, with each latch's stored state set by `.ic` and checked at the end of a 300 ps hold. The largest figures of the extracted cells, from the sign-off run at commit 764925a:

| point | cml_latch_1 VCE | cml_latch_1 forward VBC | cml_dff_1 VCE | cml_dff_1 forward VBC |
|---|---|---|---|---|
| typical, 3.15 V, 125 °C | 1.279 V, Q7 (D low, CK high) | 0.382 V, Q1 (D high, CK low, Q held high) | 1.280 V, master Q7 | 0.380 V, master Q1 |
| typical, 3.15 V, −40 °C | 1.211 V, F1 | 0.373 V, Q2 | 1.211 V, F2 | 0.373 V, slave Q3 |
| slow, 3.15 V, 125 °C | 1.257 V, Q7 | 0.373 V, Q1 | 1.259 V, master Q7 | 0.370 V, master Q1 |
| slow, 2.85 V, −40 °C | not held at 2.85 V | 0.341 V, Q2 | not held at 2.85 V | 0.341 V, slave Q3 |

The forward VBC of an on data or hold device is the latch's own swing, so it follows the swing to 0.382 V at 3.15 V and 125 °C, 18 mV under the 0.4 V row. The tail stays under 1.3 V and the clock followers under 1.22 V.

### Timing views

| figure, from `make lib` at commit 764925a | typ_3p00V_25C | slow_2p85V_125C |
|---|---|---|
| latch clock to Q, 8 ps edge, fan-out of one | 6.83 ps | 9.15 ps |
| latch D to Q while transparent | 4.50 ps | 5.59 ps |
| latch setup and hold on the falling CK, middle of the table | 2.06 ps and 6.00 ps | 2.10 ps and 7.97 ps |
| flip-flop clock to Q, 8 ps edge, fan-out of one | 8.14 ps | 10.90 ps |
| flip-flop setup and hold on the rising CK, middle of the table | 3.85 ps and 2.85 ps | 4.86 ps and 4.58 ps |
| D capacitance, latch and flip-flop | 10.7 fF and 13.1 fF | 12.3 fF and 14.6 fF |
| CK capacitance, latch and flip-flop | 3.5 fF and 2.8 fF | 3.9 fF and 3.3 fF |
| CK max_transition | 41 ps | 39 ps |

Every table starts from a thermally settled state. Each `cml_buf_1` edge starts from the operating point of the other input state, and each latch and flip-flop run starts from an operating point with CK and CK_N level, as under a running clock, before a short prelude sets the stored state. The kit's npn13G2 heats itself with a time constant of 4.9 ns (Rth · Cth of the model card at Nx = 1), so at the slowest input edges (64 ps) a delay can be well short of its table when the cell has switched within the last few time constants, as under a running clock.

Setup and hold are the least data-to-clock times at which the output arrives within 10 % of its delay with the data far from the edge, and, where it must hold, moves towards the other state by no more than 10 % of its swing more than that. Each is searched to 0.25 ps on a 3 × 3 table of data and clock transitions, each point seeded from its neighbour, 2 to 9 runs a point. signoff's arcs check simulates every table again and finds the cell working at each setup and hold and disturbed 30 % short of it. Both corners take 703 and 715 runs, 3.5 minutes each on eight jobs. A separate ngspice deck that measures clock to Q with `meas` agrees with the table within 0.5 % (`tests/test_characterise_sequential.py`).

### cml_bias_1

The bias cell is described in its own note, `doc/bias.md`. It makes VB from a VBE/R reference with a ΔVBE/R part that holds the tail current when hot, and a follower drives the VB rail. It also brings VCC and VEE up to Metal4 bars and VB out on a Metal3 and Metal4 pin, where a block's grid and VB strap land (the cml_clkdiv block note tells how).

## Resistors

Every resistor is rppd, built from parallel strips of at least one square. Each strip carries its share of 1.2 times the nominal current within 1.2 mA/µm. Strip lengths come from the kit's model, R = 260 · l / (w + 0.012) + 70 / w (µm, Ω), which matches ngspice within 0.2 %.

The head check (`make heads`, part of `make test`) reads the built GDS and holds the Metal1 of every strip head to 1 mA/µm of its strip's current, the Via1 on every head's Metal1 to 0.4 mA a cut of the current of the strips it gathers, and the cuts of every join to a rail to 0.4 mA a cut of the worst current that the generator recorded for the join. Two planted faults check it: a head's Metal1 moved into a neck, and one of the two Via1 over an RE head left out. It does not hold the contacts of a head, because the kit's rppd draws one 0.46 µm × 0.16 µm contact bar per head and the process specification rates contacts only as a count, nor the Via2 arrays on HBT terminals and wires, which the generators size as they draw them.

## Space beside wide metal

The kit's KLayout deck checks M1.e, M2.e to M5.e and the f rules as the space between a metal and its own wide part. KLayout finds nothing between shapes that lie in both layers, so two wide lines closer than the rule pass the deck, and with it signoff's drc, abutment and routed checks. Our own check (`make wide_space`, part of `make test`) takes every metal edge against every edge of a wide part, with the rule values read from the kit's deck. It runs on every built cell, on every pair of row cells side by side as drawn and mirrored, on two rows that share a rail at every site offset, and on the routed block.

Two drawings keep wide Metal2 clear of M2.e. Each HBT's collector landing starts its Metal2 0.24 µm above the emitter's, because the two are wide and face each other over the emitter's 1.85 µm, though its Metal1 still reaches 0.01 µm lower to enclose the kit's contact bar. Rail Metal2 keeps 0.12 µm from the cell's edge (above). Two planted faults each undo one of them, and the check must name the gap that each leaves.

## Views

| view | source | committed |
|---|---|---|
| GDS | `python -m glowswing.build` | no |
| LEF | `python -m glowswing.lef`, from the built GDS and the CDL's port order | `lef/` |
| CDL | hand-written, in the LVS form of the kit's symbols | `cdl/` |
| Liberty | `python -m characterise`, on the netlists that `signoff extract` writes | `lib/` |
| Verilog | `python -m glowswing.verilog`, from the typical Liberty | `verilog/` |

`make views` copies a fresh build over the committed LEF, Liberty and Verilog, and sign-off fails when the two differ.

### Schematics

We write the CDL as the kit's xschem symbols write it for LVS, so that the kit's own KLayout LVS deck reads it as well as signoff. An npn13G2 is a Q device on its four nets with the kit's only emitter (le = 900 nm, we = 70 nm), its emitter count as Nx and m = 1. An rppd or rsil strip is an R device with its value, its substrate net as `$SUB` and its model as `$[rppd]`. The element letter goes in front of the device name, so Q5 of `cml_bias_1` and its strip RE1 read:

```
QQ5 SENSE SENSE WE VEE npn13G2 le=900e-9 we=70.0n Nx=8 m=1
RRE1 REFE SENSE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1
```

The npn13G2 symbol writes the emitter count as m, but the kit's deck takes m for devices in parallel and pairs an eight-emitter Q5 written that way only with a parameter warning, which fails the run. signoff reads either. The value is the symbol's formula, R = (70/w + 260 · l/(w + 0.006))/m in µm and Ω for b = 0, which lies up to 1 % above what the model simulates. Neither deck compares it, but `glowswing.cdl` refuses a value that disagrees with w and l.

ngspice reads neither kit line. It finds no model for the Q device, and it takes everything after the `$` of a resistor for a comment, so a strip would simulate as an ideal resistor without the rppd temperature coefficient. Every bench and test that simulates a CDL reads it through `glowswing.cdl.spice_text`, which turns each device back into the call of the kit's subcircuit (QQ5 becomes `XQ5 SENSE SENSE WE VEE npn13G2 Nx=8`), and the result is line for line the netlist that the benches simulated before. The characteriser refuses a netlist in the kit's form. signoff's extracted netlists name each HBT after its schematic line, so Q1 of `cml_buf_1` is XQQ1 there.

`make kit_lvs` runs the kit's `run_lvs.py` with its default options on every built cell, into `build/kit_lvs/CELL/`. The script reads the deck's log and cross-reference, because `run_lvs.py` ends with code 0 when the netlists differ. Two kinds of run fail there, and they are listed misses, which must fail in exactly that way. A cell of rails alone gives the extraction no net that reaches a device, so its layout netlist is empty and the deck's strict port check finds no port (it matches with `--ignore_top_ports_mismatch`). In the gallery, the extraction leaves the four shorted dummies of P1 out of the layout netlist, even with `--no_simplify`, while the schematic keeps them as one device P1D1 with m = 4. signoff pairs the dummies with the drawn ones (40 devices, 36 without them in the CDL), so they stay in the CDL. Without them the kit's deck matches the gallery.

| cell | kit's LVS deck | signoff lvs |
|---|---|---|
| `cml_buf_1` | match, 7 device pairs | pass, 18 devices and 7 ports |
| `cml_latch_1` | match, 14 device pairs | pass, 22 devices and 9 ports |
| `cml_dff_1` | match, 24 device pairs | pass, 40 devices and 9 ports |
| `cml_bias_1` | match, 12 device pairs | pass, 21 devices and 3 ports |
| `cml_fill_1`, `_2`, `_4`, `_8` | listed miss, no layout circuit | pass, 0 devices and 3 ports |
| `cml_primitives` | listed miss, P1D1 unpaired | pass, 40 devices and 41 ports |

The table comes from `make kit_lvs` and `signoff run signoff/cml.toml --only lvs,pex` on the CDL of this change, over commit 917e6e5. A width planted 10 % wide in one RL line of the buffer's CDL, and Q5 given seven emitters, fail both decks, and so do the two planted layout faults of `cml_buf_1` (a load strip drawn wide and an emitter contact left out).

## Measured

The buffer, bias and primitives figures come from `signoff run signoff/cml.toml` at commit c537358, and the latch, flip-flop and stress figures from the run at commit 764925a, on the extracted netlists with a `cml_bias_1` beside each cell. The range covers both corners and, where the row asks, 2.85 V and 3.15 V at −40 °C and 125 °C.

| figure | bound | measured | worst at |
|---|---|---|---|
| buf swing_mv | 250 to 380 | 288.8 to 324.7 | slow, 2.85 V, 125 °C |
| buf tail_ma | 1.6 to 2.4 | 1.818 to 2.197 | typical, 3.15 V, 125 °C |
| buf delay_ps | 8 at most, 4.5 aimed at typical | 2.46 typical, 3.29 slow | slow |
| bias tail_ma | 1.6 to 2.4 | 1.830 to 2.197 | typical, 3.15 V, 125 °C |
| bias startup_ok | 1 | 1 at all eight points | |
| primitives worst_error_pct | 2 at most | 0.62 | RE of the rsil tail TS |
| latch swing_mv | 250 to 380 | 330.1 to 375.6 | typical, 3.15 V, 125 °C |
| latch ck_q_ps | 10 at most | 6.38 typical, 8.70 slow | slow |
| dff ck_q_ps | 12 at most | 7.92 typical, 10.86 slow | slow |
| stress vce_max_v | 1.6 at most, 1.4 aimed | 1.339 | XQ2 of `cml_bias_1`, typical, 125 °C, 3.15 V |
| stress vbc_max_v | 0.4 at most | 0.382 | Q1 of `cml_latch_1`, typical, 125 °C, 3.15 V |

The bias cell's ΔVBE/R part holds the tail current when hot, so its lowest points at the slow corner are about the same cold and hot, and its highest is at 3.15 V and 125 °C on the typical corner.
