# Divider speed study

The static divide-by-2 is two CML latches in a loop. The master's clock pair takes CK_N and the slave's takes CK, the slave drives the master's data inputs crossed, and one pair of emitter followers with rppd pull-downs makes the clock level for both latches. Before the latch is drawn we pick its design point at schematic level: the latch arrangement, the tail current, the swing, the follower current, the bias cell's temperature behaviour and a wiring budget for each latch node. The locked rows ask for at least 80 GHz at both signoff corners, 120 GHz aimed for at the typical corner, and at most 22 mW.

## Bench

`benches/divider.py` writes the divider as a netlist on the kit's models, with every resistor built from rppd strips the way the generators size them (RL = ΔV/I, RE = (VB − VBE(I/Nx))/I from the shared rail, strips of at least one square at 1.2 times their current). The divider sits between two `cml_buf_1` cells, as the library uses it.

| part | what |
|---|---|
| stimulus | differential sine, 400 mV peak to peak, centred at VCC − 0.15 V |
| input | one `cml_buf_1` from its CDL, driving the divider's CK and CK_N |
| divider | two latches, two clock followers and, on some points, an output stage, with a capacitor to VEE for the wiring on each of the four latch nodes and, on some points, on both clock follower nodes |
| load | one `cml_buf_1` on Q and Q_N |
| bias | the `cml_bias_1` schematic on VB, either the VBE/R cell as it was or the cell with its ΔVBE/R part |
| supply | the divider on its own VCC source, which gives its power |
| power-up | master Q low, set by `.ic` |

Every run is one ngspice process on one thread in its own folder. The transient steps at most 1/50 of an input period, and halving the step moved the output edges by 0.01 ps at 100 GHz.

The rate rule's judge is `glowswing/rate.py`. It reads the run's clock and output waveforms and passes a frequency when the output has exactly one rising and one falling crossing in each of 16 pairs of input periods after 200 ps, at least 200 mV of swing in every pair, and every output edge within 0.1 input period of the edges' mean phase. The swing of a pair is the least of each output's span and half the span of Q − Q_N, because the two outputs' common level moves with the clock. On the plain latch at 2.5 mA each output's span reads 30 mV to 40 mV more than half the differential span at every frequency of its searches, at both corners, and only the differential part reaches the next stage. The phase of an edge is its place within the input period, and the mean and spread are taken on the circle, so edges that sit near the start of a period do not read as spread over the whole period. The window of 32 input periods starts half a period away from the edges' mean phase, so jitter never moves an edge across a window boundary, and the spread is taken about the mean of the window's own edges. Every input period must be within 2 % of the asked one, so a broken clock is refused as a bench fault and not judged as the divider's. The search steps by 10 GHz from 40 GHz to the first failure and then bisects to 0.5 GHz, and fmax is the highest frequency that passed. `tests/test_rate.py` holds the judge to each limit with synthetic waveforms, and `tests/test_divider.py::test_judge_against_a_plain_count` compares its verdict on a schematic run at 50 GHz with a plain count of output crossings over 32 measured input periods (16 against 16, and the same input period to 0.1 %).

Each point is also held at its static states. Four copies of the divider, with the clock held high or low and the loop in either state, are read at the end of a 300 ps transient at both process corners, 2.85 V and 3.15 V, −40 °C and 125 °C. VCE is limited at 3.15 V and forward VBC at both supplies, and the latch nodes' static swing must stay within the latch_swing row, 250 mV to 380 mV.

## Results

`make study` runs every point at both corners (tt, 3.0 V, 25 °C and ss with wcs models, 2.85 V, 125 °C) and writes the table to `build/study/sweep.md`. The tables below were made by `make study JOBS=8` at commit 41617b6. The bias column names the reference: vbe is the VBE/R cell as it was, hot is the cell with the ΔVBE/R part. Power is read at the highest passing frequency of the typical search. A miss names the row that a point breaks.

| axis | latch | tail (mA) | Nx | swing (mV) | follower (mA) | output stage (mA) | wiring (fF) | bias | fmax tt (GHz) | fmax ss (GHz) | power tt (mW) | VCE max (V) | VBC max (V) | static swing (mV) | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| probe | series | 2 | 1 | 300 | 1 | none | 5 | vbe | 83.125 | 46.875 | 18.5 | 1.305 | 0.335 | 245 to 335 | fmax, swing |
| probe | series | 2 | 1 | 300 | 1 | none | 3 | vbe | 87.1875 | 48.4375 | 18.5 | 1.305 | 0.335 | 245 to 335 | fmax, swing |
| probe | series | 2 | 1 | 300 | 1 | none | 2 | vbe | 89.375 | 49.375 | 18.5 | 1.305 | 0.335 | 245 to 335 | fmax, swing |
| bias | series | 2.5 | 1 | 350 | 1 | none | 3 | vbe | 97.8125 | 56.5625 | 20.8 | 1.305 | 0.371 | 267 to 371 | fmax |
| bias | series | 2.5 | 1 | 350 | 1 | none | 3 | hot | 97.5 | 61.25 | 20.8 | 1.275 | 0.354 | 288 to 354 | fmax |
| bias | series | 2 | 1 | 300 | 1 | none | 3 | hot | 86.875 | 53.75 | 18.5 | 1.274 | 0.320 | 265 to 320 | fmax |
| tail | series | 2 | 1 | 350 | 1 | none | 3 | hot | 90.9375 | 59.375 | 18.5 | 1.274 | 0.372 | 311 to 372 | fmax |
| tail | series | 2.25 | 1 | 350 | 1 | none | 3 | hot | 94.6875 | 60.9375 | 19.7 | 1.275 | 0.363 | 301 to 363 | fmax |
| tail | series | 4 | 2 | 350 | 1 | none | 3 | hot | 98.125 | 63.4375 | 30.8 | 1.280 | 0.371 | 302 to 371 | fmax, power |
| swing | series | 2.5 | 1 | 250 | 1 | none | 3 | hot | 77.1875 | 0 | 20.8 | 1.275 | 0.266 | 190 to 255 | fmax, swing |
| swing | series | 2.5 | 1 | 300 | 1 | none | 3 | hot | 91.875 | 51.25 | 20.8 | 1.275 | 0.304 | 243 to 304 | fmax, swing |
| swing | series | 2.5 | 1 | 370 | 1 | none | 3 | hot | 98.75 | 63.125 | 20.8 | 1.275 | 0.374 | 306 to 374 | fmax |
| swing | series | 2.5 | 1 | 380 | 1 | none | 3 | hot | 99.0625 | 63.75 | 20.8 | 1.275 | 0.384 | 315 to 384 | fmax, swing |
| follower | series | 2.5 | 1 | 350 | 2 | none | 3 | hot | 98.75 | 62.1875 | 26.6 | 1.290 | 0.353 | 287 to 353 | fmax, power |
| wiring | series | 2.5 | 1 | 350 | 1 | none | 1 | hot | 101.875 | 63.125 | 20.8 | 1.275 | 0.354 | 288 to 354 | fmax |
| wiring | series | 2.5 | 1 | 350 | 1 | none | 2 | hot | 99.6875 | 62.1875 | 20.8 | 1.275 | 0.354 | 288 to 354 | fmax |
| wiring | series | 2.5 | 1 | 350 | 1 | none | 4 | hot | 95.625 | 60 | 20.8 | 1.275 | 0.354 | 288 to 354 | fmax |
| wiring | series | 2.5 | 1 | 350 | 1 | none | 5 | hot | 93.4375 | 59.0625 | 20.8 | 1.275 | 0.354 | 288 to 354 | fmax |
| wiring | series | 2.5 | 1 | 350 | 1 | none | 1 | vbe | 102.188 | 58.4375 | 20.8 | 1.305 | 0.371 | 267 to 371 | fmax |
| wiring | series | 2.5 | 1 | 350 | 1 | none | 2 | vbe | 100 | 57.5 | 20.8 | 1.305 | 0.371 | 267 to 371 | fmax |
| wiring | series | 2.5 | 1 | 350 | 1 | none | 4 | vbe | 95.625 | 55.625 | 20.8 | 1.305 | 0.371 | 267 to 371 | fmax |
| wiring | series | 2.5 | 1 | 350 | 1 | none | 5 | vbe | 93.75 | 54.6875 | 20.8 | 1.305 | 0.371 | 267 to 371 | fmax |
| topology | degenerated 25 ohm | 2.5 | 1 | 350 | 1 | none | 3 | hot | 84.6875 | 51.875 | 20.8 | 1.275 | 0.354 | 283 to 354 | fmax |
| topology | degenerated 50 ohm | 2.5 | 1 | 350 | 1 | none | 3 | hot | 77.1875 | 44.375 | 20.8 | 1.275 | 0.354 | 254 to 354 | fmax |
| power | series | 2 and 2.9 | 1 | 350 | 1 | none | 3 | hot | 99.0625 | 61.875 | 20.5 | 1.276 | 0.371 | 273 to 371 | fmax |
| power | series | 2.2 | 1 | 350 | 1.4 | none | 3 | hot | 94.6875 | 61.25 | 21.7 | 1.266 | 0.363 | 303 to 363 | fmax |
| power | series | 2 | 1 | 350 | 1 | 1 at 350 mV | 3 | hot | 104.375 | 70 | 21.9 | 1.278 | 0.407 | 311 to 405 | fmax, vbc, swing |
| power | series | 2.25 | 1 | 350 | 0.75 | 1 at 350 mV | 3 | hot | 105.625 | 70.3125 | 21.6 | 1.294 | 0.406 | 300 to 405 | fmax, vbc, swing |
| power | series | 2.5 | 1 | 350 | 1 | 1 at 350 mV | 3 | hot | 110.938 | 72.8125 | 24.2 | 1.280 | 0.405 | 287 to 404 | fmax, power, vbc, swing |
| output | series | 2 | 1 | 350 | 1 | 1 at 300 mV | 3 | hot | 104.062 | 69.375 | 21.9 | 1.278 | 0.372 | 310 to 372 | fmax |
| output | series | 2 | 1 | 350 | 1 | 1 at 320 mV | 3 | hot | 104.062 | 69.6875 | 21.9 | 1.278 | 0.373 | 311 to 372 | fmax |
| output | series | 2.25 | 1 | 350 | 0.75 | 1 at 320 mV | 3 | hot | 105.625 | 70 | 21.6 | 1.294 | 0.371 | 300 to 370 | fmax |
| output | series | 2 | 1 | 350 | 1 | 1 at 320 mV | 1 | hot | 109.375 | 72.5 | 21.9 | 1.278 | 0.373 | 311 to 372 | fmax |

No point reaches 80 GHz at the slow corner at schematic level. The next table moves one part of the bench or corner at a time, on the plain latch at 2.5 mA and on the chosen point.

| slow corner | plain latch, 2.5 mA (GHz) | chosen point (GHz) |
|---|---|---|
| as the rate rule runs it | 61.25 | 70 |
| no load buffer | 75.3125 | 69.0625 |
| ideal clock, no input buffer | 62.5 | 71.875 |
| hbt_typ models | 75 | 84.0625 |
| res_typ models | 62.5 | 71.875 |
| 25 C | 75.9375 | 84.6875 |
| 3.0 V | 64.0625 | 71.5625 |

The wcs HBT models and the junction temperature each cost the plain latch about 14 GHz. The load `cml_buf_1` costs it 14 GHz too. Its input pair is 10.9 fF per pin at the slow corner in the Liberty, three to four times the wiring, and it loads the slave's output node, which also drives the master. The input buffer costs about 1 GHz, the wcs resistors about 1 GHz (the swing is I·RL in one material, so only the RC time moves), and the low supply about 3 GHz. On the chosen point the load no longer matters (69 GHz without it), and what is left is the devices: with typical HBT models, or at 25 °C, it would reach 84 GHz. Because the judge also reads the swing as half the differential span, the common level's movement counts for nothing. Against a single-ended reading that costs 6 GHz to 12 GHz on the points whose latch drives the pins, and nothing on the points with an output stage. The plan's probe table reads 10 GHz to 20 GHz higher for the same points. Its description names an input buffer but no load, and it judged the swing single-ended, which together account for about that much here.

## Design point

| item | value |
|---|---|
| latch | series-gated: data pair and hold pair on one clock pair, one tail |
| tail | 2.25 mA at Nx = 1, RE = 87.5 Ω (five 0.5 µm × 0.585 µm strips) |
| swing | 350 mV, RL = 155.6 Ω (three 0.8 µm × 1.185 µm strips a side) |
| clock followers | 0.75 mA each, pull-down 2.62 kΩ (one 0.8 µm × 7.92 µm strip) |
| output stage | drawn as `cml_buf_1` is, 1 mA at 320 mV: RL = 320 Ω, RE = 218 Ω, between the slave and Q, Q_N |
| bias | `cml_bias_1` with the ΔVBE/R part |
| power | 21.6 mW at the typical corner |
| fmax | 105.6 GHz typical, 70.0 GHz slow, with 3 fF on each latch node |

The slow corner misses 80 GHz, so the divider's fmax row stays open in `signoff/pending` with this study as its reason. The chosen point is the fastest one at the slow corner that keeps every row: 22 mW, the latch_swing row, VCE and VBC. The output stage takes the load buffer off the slave, which is the largest part of the loss that the circuit can change, and it pays for itself within 22 mW because the latches then need less current. Its swing is 320 mV and not 350 mV, because at 350 mV the stage's own static swing reaches 405 mV at 3.15 V and −40 °C on the slow corner, which breaks the latch_swing and VBC rows, while at 320 mV every static swing of the divider stays within 300 mV to 370 mV. We have not traced why the 1 mA stage swings 16 % over its nominal there, where the latches swing 1 % over theirs. The divider then has 20 HBTs instead of the plan's 16, and its Q and Q_N come from the stage.

Without the output stage the best point is the plain latch at 2.5 mA, 97.5 GHz typical and 61.25 GHz slow. 2.5 mA is within ICMAX at 1.2 times nominal (3.0 mA against 3.5 mA), and more current does not fit the 22 mW with two 1 mA followers. A second emitter gains 2 GHz at the same density, at 31 mW (4 mA at Nx = 2). 350 mV is the swing with margin to the latch_swing row. 370 mV adds about 2 GHz with 6 mV left to 380 mV, and 380 mV breaks the row at 3.15 V and −40 °C. Lower swings fail sooner, because the 200 mV rule then leaves less room for the roll-off.

The ΔVBE/R bias adds about 5 GHz to the plain latch at the slow corner, where the VBE/R cell lets every tail fall from 2.09 mA at the typical corner to 1.70 mA (design review finding 23), and it narrows the latch's static swing from 267 to 371 mV to 288 to 354 mV, which is what leaves room for 350 mV. At the typical corner it changes nothing. `cml_bias_1` is redrawn with it (the bias note).

Followers at 2 mA gain 1 GHz on the plain latch but take it to 26.6 mW. Uneven latches (2.0 mA master, 2.9 mA slave) and a 2.2 mA tail with 1.4 mA followers stay within 1 GHz of the plain latch.

## Other latch arrangements

The degenerated hold pair puts an rppd resistor in each emitter of the cross-coupled pair, which weakens the regeneration and the hold pair's load on the output nodes. It is slower at every value tried (52 GHz slow with 25 Ω, 44 GHz with 50 Ω), because the output swing at speed is held up by the regeneration, not pulled down by it.

The arrangement of the fastest bipolar dividers, with emitter followers inside the loop between the latches, does not fit 3.0 V. The followers move the data level one VBE down, so the clock pair needs its base two VBEs under VCC and the tail's collector sits three VBEs down: 2.85 V − 3 × 0.95 V = 0 V at −40 °C, with RE still to come. A parallel-clocked latch, with one tail for the data pair and one for the hold pair, takes one level out of the stack but carries both tails all the time, which the 22 mW does not allow at this current.

## Wiring budget

Each femtofarad on the latch nodes costs about 1 GHz at the slow corner and 2 GHz at the typical corner (1 fF to 5 fF on the plain latch, and 1 fF against 3 fF on the output-stage point with 2.0 mA latches). The design point is quoted at 3 fF per latch node, so the latch layout has 3 fF per node for everything that extraction adds outside the devices: the route between the latches, the load feed bars and the coupling between the pins of a pair. On `cml_buf_1` the extracted output capacitance is 1.4 fF per pin, of which 1.1 fF is the load feed bars, so the drawn route between the two latches gets about 1.5 fF per node. A layout that stays at 1 fF in all would gain a divider with the output stage about 3 GHz at the slow corner and 5 GHz at the typical corner.

## Wiring of the floorplan sketch

Before the latch and flip-flop are drawn, the flip-flop and divider floorplan was sketched and its route lengths were turned into capacitance, so that the chosen point is quoted at the wiring the layout will have and not only at the 3 fF budget. The sketch is 120 sites (57.60 µm) wide, eight HBT columns of 6.72 µm and a 3.84 µm middle column for the two follower pull-downs. In the upper tier the master's Q3, Q4, Q1 and Q2 sit left of the pull-downs, and the slave mirrors them on the right. In the lower tier the master's Q7, Q6, Q5 and F1 sit on the left, and F2 and the slave's Q5, Q6 and Q7 on the right. The loads are placed above the upper tier and each RE under its tail. The divider's output stage (13.44 µm, drawn as `cml_buf_1`) is placed right of the slave. Each route is taken at 70 aF/µm, within the 65 to 73 aF/µm that the kit's Magic rules give for minimum-width Metal2 and Metal3, and the load feed bars at the 1.1 fF of the extracted `cml_buf_1`.

| node | route (µm) | route (fF) | load feed bars (fF) | total (fF) |
|---|---|---|---|---|
| MQ_N | 40 | 2.8 | 1.1 | 3.9 |
| MQ | 48 | 3.3 | 1.1 | 4.4 |
| SQ | 48 + 7 to the output stage | 3.8 | 1.1 | 4.9 |
| SQ_N | 40 + 7 to the output stage | 3.3 | 1.1 | 4.4 |
| CKF | 34 | 2.4 | none | 2.4 |
| CKF_N | 34 | 2.4 | none | 2.4 |

The bench puts each total on its node as a capacitor to VEE. The latch nodes take `--wiring-mq-ff`, `--wiring-mq-n-ff`, `--wiring-sq-ff` and `--wiring-sq-n-ff`, each of which falls back to `--wiring-ff` when it is not given, and `--follower-wiring-ff` goes on both CKF and CKF_N. The study's `sketch` axis runs the chosen point at five wirings: the study's 3 fF on every latch node, the sketch, the sketch's worst node (4.9 fF) on every latch node, and the sketch's latch and follower parts each on their own. The table below was made by `.venv/bin/python benches/divider_study.py --folder build/study_sketch --jobs 5 --axis sketch` at commit 75c6016, with the bench's per-node and follower wiring uncommitted on top of it, in 302 s on five workers. The first row is the chosen point as the study's table at commit 41617b6 gives it.

| wiring on MQ, MQ_N, SQ, SQ_N (fF) | wiring on CKF, CKF_N (fF) | fmax tt (GHz) | fmax ss (GHz) | power tt (mW) | VCE max (V) | VBC max (V) | static swing (mV) |
|---|---|---|---|---|---|---|---|
| 3, 3, 3, 3 (study at 41617b6) | none | 105.625 | 70 | 21.6 | 1.294 | 0.371 | 300 to 370 |
| 3, 3, 3, 3 | none | 105.625 | 70 | 21.5 | 1.295 | 0.369 | 305 to 369 |
| 4.4, 3.9, 4.9, 4.4 (sketch) | 2.4 | 101.25 | 67.8125 | 21.5 | 1.295 | 0.369 | 305 to 369 |
| 4.9 on every node | 2.4 | 100 | 67.1875 | 21.5 | 1.295 | 0.369 | 305 to 369 |
| 4.4, 3.9, 4.9, 4.4 | none | 102.5 | 68.125 | 21.5 | 1.295 | 0.369 | 305 to 369 |
| 3, 3, 3, 3 | 2.4 | 104.375 | 69.375 | 21.5 | 1.295 | 0.369 | 305 to 369 |

On today's bench, which sizes RE from the kit model's VBE table, the chosen point reaches the study's 105.6 GHz and 70.0 GHz again. Its power is 0.1 mW lower and its static swing starts 5 mV higher. The wiring moves neither the power nor the static figures, because the static states are read with the clock still. Every point misses only the fmax row, at the slow corner.

At the sketch's wiring the chosen point reaches 101.25 GHz typical and 67.8 GHz slow, 4.4 GHz and 2.2 GHz under the study's quote, and most of that is the latch nodes. The sketch puts 1.4 fF more on each latch node than 3 fF on average, and that alone costs 3.1 GHz at typical and 1.9 GHz at slow, or 2.2 GHz and 1.3 GHz per fF. Going from 3 fF to 4.9 fF on every node with the followers loaded gives 2.3 GHz and 1.15 GHz per fF. Both agree with the study's 2 GHz and 1 GHz per fF. The follower nodes cost much less. 2.4 fF on each costs 1.25 GHz at typical, with the study's latch wiring and with the sketch's alike, which is 0.5 GHz per fF. At the slow corner it costs 0.6 GHz with the study's latch wiring and 0.3 GHz with the sketch's, 0.1 GHz to 0.3 GHz per fF, which is one or two steps of the search's last bisection (0.3 GHz). A femtofarad on the followers is therefore worth about a quarter of one on the latch nodes at typical and a fifth or less at slow. As a check, `.venv/bin/python benches/divider.py --folder build/study_sketch/cli` at the chosen point with `--follower-wiring-ff 3` gives 104.062 GHz at `--corner typ` and 69.375 GHz at `--corner slow` (99 s and 105 s). That run was at commit 4f3a047, with the same uncommitted bench, and nothing that the bench reads differs from 75c6016.

The extracted divider is measured against the sketch's row, so that a shortfall points at the layout and not at the sketch.

The latch and the flip-flop were then drawn to the sketch, with one change: each latch node's two collectors stand side by side under its load, which moves the data pair to the ends of each latch and its common emitter into a bar between the tiers, because with the sketch's order the hold pair's tail current ran 13 µm sideways in 1.35 µm bars beside the other node's. `make wiring` sums every extracted capacitor on each node of the netlists that `signoff extract` writes, at commit ec1336d. The lone latch is held to the master's figures, the sketch's nearest, and the flip-flop's slave nodes leave out the sketch's 0.5 fF to the divider's output stage.

| cell | node | sketch (fF) | extracted (fF) | to VCC, VEE and VB (fF) | to other signal nets (fF) |
|---|---|---|---|---|---|
| `cml_latch_1` | Q_N | 3.9 | 5.16 | 2.95 | 2.20 |
| `cml_latch_1` | Q | 4.4 | 5.37 | 3.20 | 2.17 |
| `cml_latch_1` | CKF, CKF_N | 2.4 | 5.56, 5.33 | 2.83, 2.87 | 2.73, 2.46 |
| `cml_dff_1` | MQ_N | 3.9 | 8.93 | 4.04 | 4.89 |
| `cml_dff_1` | MQ | 4.4 | 10.80 | 5.16 | 5.64 |
| `cml_dff_1` | Q_N (SQ_N) | 3.9 | 7.58 | 3.30 | 4.27 |
| `cml_dff_1` | Q (SQ) | 4.4 | 7.89 | 3.08 | 4.82 |
| `cml_dff_1` | CKF, CKF_N | 2.4 | 7.86, 6.46 | 4.51, 3.25 | 3.35, 3.22 |

Every node carries more than the sketch gave. The sketch counted route to VEE only, and extraction adds 2.2 fF to 5.6 fF of coupling to other signal nets: within each HBT, from its collector to the metal of its emitter (about 1 fF on each latch node, to EH and ED), between the master's and the slave's routes where they share the space above the upper tier, and between the two follower tracks. The master's Q is worst, because the slave's D stands at the slave's far edge and the route runs 33 µm. A first drawing, with each node's hold current in a wide Metal3 bar, read 12.7 fF on MQ before its bars were moved apart and away from the VCC rail. At the study's 1.3 GHz per fF of latch node at the slow corner the flip-flop's excess is worth several GHz to a divider drawn the same way, so the excess stays open (`plan:layout:latch_wiring`) and the divider's floorplan takes it up in step 6. Note that the sketch's capacitance is all to VEE. Coupling between the two nodes of a pair, which the differential signal sees about doubled, is not in it, and only extraction will show it.

## The swapped clock

With the slave's clock pair swapped, both latches are transparent together and the loop runs as a ring while the clock is low. A schematic run at 60 GHz on the plan's latch (2 mA, 300 mV, the VBE/R bias) locks to the clock and passes the rate rule, with 16 output periods, 231 mV and a spread of 0.001 period. It fails at 40 GHz (`tests/test_divider.py::test_swapped_slave_clock_fails`) and at 78 GHz, where the count and phase both fail. The search starts at 40 GHz, so it reports 0 GHz for this divider, and the low-frequency row catches it too.

## Not covered

The phase rule holds each edge to the window's mean, not to its neighbours, so an output that drifts slowly against the clock (an unlocked divider within about 0.6 % of half the input frequency) can pass. The clock follower nodes carry wiring only on the sketch's points. The power row's own bench, at 0.9 times fmax from the divider's own source, comes with `cml_div2_1`, and the power above is the typical search's highest passing run. Mismatch and the VB droop of a full row are not in the bench. The study runs on the schematic only, so the layout must hold the wiring budget and the extracted divider is judged again by its rate bench.
