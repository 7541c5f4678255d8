Design review findings
======================

The plan was read by three reviewers before any layout existed, a second reading later added four cases, a review of the block and the divider steps added six more, and a review of the rail rebuild and the sequential cells four more. Each row below gives the failing case in short, how we answered it, and the test or sign-off item that now covers it. Rows whose part is built in a later step say so, and their items stay in ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A flip-flop whose master is transparent while CK is high changes Q on the falling edge, against Liberty and Verilog.
     - serious
     - The master's clock pair takes CK_N and the slave's takes CK, in the generator and the CDL.
     - signoff's logic and arcs checks on ``cml_dff_1`` (all 27 logic items and every clock-to-Q, setup and hold item of the flip-flop pass at commit 764925a), and ``benches/dff.sp``, which takes clock to Q from the rising CK edge. ``cml_div2_1`` follows in step 6.
   * - 2
     - RL = 150 Ω and RE = 100 Ω are under one square of rppd at a width that carries their current, and rsil would let its temperature coefficient set the swing.
     - serious
     - Every resistor is rppd, built from parallel strips of at least one square each (``cml_buf_1``: five 750 Ω loads a side, four 400 Ω strips for RE).
     - The generator tests of strip squares, the buf swing row at 2.85 V and 3.15 V from −40 °C to 125 °C, and the primitives bench.
   * - 3
     - The data pair's on side is forward by the swing, which grows with VCC, and was checked only at 2.85 V.
     - serious
     - vbc_max_v is held at 2.85 V and at 3.15 V.
     - The stress row vbc_max on the extracted netlists.
   * - 4
     - The bias follower with its collector on VCC sees 2.12 V, and a beta-helper reference 1.82 V.
     - serious
     - The follower's collector drops at least 0.75 V in rppd, and the bias devices are in the headroom table.
     - The stress row vce_max, which includes ``cml_bias_1``.
   * - 5
     - A 1 mA reference copies 1 mA into every tail, so the swing is 150 mV.
     - serious
     - The reference sets 2 mA tails, and the budgets carry two bias cells a row.
     - The bias tail row and the logic check of ``cml_buf_1``, which runs with a bias cell as fixture.
   * - 6
     - A reference current from a plain resistor to VCC spans 1.59 mA to 2.51 mA over supply and temperature.
     - serious
     - A VBE/R reference (see the bias note), with its start-up checked from a fast and a slow ramp.
     - The bias tail row at four points and the start-up rows.
   * - 7
     - Widths sized for the nominal current put 1.41 mA/µm in a load at 3.15 V, 125 °C with bcs resistors.
     - moderate
     - Every width is sized for 1.2 times the nominal current.
     - The generator tests at the worst current.
   * - 8
     - The rail budget added the limits of Metal1 and Metal3, but current divides by conductance.
     - moderate
     - First a 2.6 mA limit on each rail segment. Since finding 25 every layer of a rail is held to its own density at the sheet-resistance corner that loads it most.
     - The spec row rail_density of the rails bench on the routed ``cml_clkdiv``, held by ``tests/test_rails.py::test_block_rail_rows`` while signoff takes no figure from that bench. The ladder solves each layer of a rail on its own, joined by the cells' stitches, so the layers share the current by conductance, which ``tests/test_ladder.py::test_layers_share_by_conductance`` checks by hand. The block reads 426.8 % and stays open in ``signoff/pending`` until its cells are redrawn on the rail that the rail note picks.
   * - 9
     - At the slow corner no stack keeps VX above the receiver's threshold at 1.08 V, and −40 °C was not checked.
     - serious
     - The exit path starts with a schematic study over the stack, C1 and a 1.2 V or 1.5 V supply, from −40 °C to 125 °C.
     - Not covered yet. The study is step 4 and the link rows follow in step 5.
   * - 10
     - A load strip planted 10 % narrower breaks the generator's current-density check, so the faulted build crashes.
     - moderate
     - The fault draws one strip 10 % wider.
     - The faults check of signoff, and a test that the faulted build completes.
   * - 11
     - signoff's help says resistor bodies are not compared and that it mends an unconnected npn13G2 emitter.
     - moderate
     - lvs is run on both faulted copies of the real cell, and a miss stays open as a 'tool:' row with the kit's KLayout LVS standing in.
     - The faults check. ``signoff run --only lvs`` on both faulted copies of ``cml_buf_1`` failed lvs: the wide strip as "XRL1 is rppd W=2.5 L=1.2 in the schematic and W=2.55 L=1.2 in the layout", the missing Via1 as an emitter net left unmatched. Neither needs a 'tool:' row.
   * - 12
     - The first CI plan needed 80 minutes on two cores.
     - serious
     - The budget is 60 minutes on two cores, fmax steps by 10 GHz and bisects, and the primitives are one gallery cell.
     - The CI wall time. ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit df954be took 625 s. The divider's rate search is not built yet and will add to it.
   * - 13
     - The divider's power read from a supply shared with its bias and driver comes to about 30 mW.
     - moderate
     - The power bench gives the divider its own VCC source.
     - Not covered yet. The div2 power row comes with the divider in step 3.

Second review
-------------

These cases came from a reading of the plan. Each was run at schematic level where it could be, with ``pytest tests/test_review_cases.py``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - result
     - fix
     - covered by
   * - 1
     - The three-device buffer puts its tail at VCE = 2.12 V at 3.15 V and 125 °C, because its inputs sit at the VCC level. The run gives 2.09 V.
     - held
     - A diode-connected HBT sits between the pair's emitters and the tail. The run gives 1.26 V hot and 0.24 V forward VBC cold, and ``cml_buf_1`` has four HBTs.
     - The stress rows on the extracted ``cml_buf_1``, and the schematic tests of the stack.
   * - 2
     - A start-up row that only asks VB to settle passes a dead bias cell, and it never runs cold.
     - held
     - startup_ok is 1 only when the mirrored tail ends within 1.6 mA to 2.4 mA after both ramps from all nodes at zero. Our own row runs it at 2.85 V and 3.15 V, −40 °C and 125 °C.
     - The project row bias_startup_corners, and a planted bias deck without its start-up path in the bias tests.
   * - 3
     - RE = 0.2 V/I over-drives a tail with Nx = 2 by 15 %, because each emitter runs at half the density of the bias reference. The run gives 2.31 mA against 2.0 mA.
     - held
     - The generator derives RE = (VB − VBE(I/Nx))/I from the shared rail and refuses a set whose swing leaves the limits. The run with the derived 119 Ω gives 2.00 mA.
     - The generator tests, and the schematic tests of the tail.
   * - 4
     - The strap pitch was derived from one row's current, but each VCC and VEE rail feeds two rows. Facing buffers need straps about 14 µm apart, not 20 µm.
     - held, by hand
     - The block's strap pitch comes from two rows facing each other across a shared rail, each drawing its worst current.
     - The rail study (the rail note) loads each candidate rail with two facing rows at every strap offset, and ``tests/test_rail_study.py::test_picked_build_holds_every_load`` holds the picked rail and its 13.44 µm pitch that way for the buffer and the sketched latch, flip-flop and divider. ``tests/test_block.py::test_strap_pitch_is_the_rail_studys`` holds the block's pitch to the pick.

Review of the block, latch, flip-flop and divider
-------------------------------------------------

These findings came from a reading of steps 2 to 4 of the plan, with a mock OpenROAD run and a schematic divider. They keep the plan's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 18
     - Followpins on Metal1 and Metal3 make pdngen drop Via1 and Via2 arrays along every rail, within the via spacing of the cells' stitches.
     - serious
     - Followpins on Metal3 only.
     - signoff's routed check, whose KLayout DRC of the block finds no violation, and ``tests/test_block.py::test_followpins_on_metal3_only``, which finds no Metal1 followpin and no Via1 or Via2 of the grid in the DEF.
   * - 19
     - A shared rail meets two bias cells in the endcap column, 6.8 mA, and a strap centred on them still leaves 3.4 mA each way.
     - serious
     - ``cml_bias_1`` brings VCC and VEE up to Metal4 bars over its devices, and the grid lands a strap of each net on every endcap column.
     - ``tests/test_block.py::test_strap_of_each_net_on_every_endcap`` on the placed block, whose three rows put the endcaps in one column, the bar tests of ``tests/test_bias_layout.py``, and the rails bench, whose ladder sends a bias cell's share through its bars only where a strap of the net lies on them.
   * - 20
     - The typical Liberty's 2.09 mA per tail read against a 2.6 mA limit that assumes 2.4 mA lets 3.0 mA through at worst.
     - moderate
     - The rail check scales every instance's typical current by 1.2.
     - ``glowswing.floorplan`` takes 1.2 times every cell's Liberty leakage and ``rails.tcl`` sets it on every instance (47.1 mA in all, which OpenROAD reports back as 0.141 W at 3 V), and ``tests/test_rails.py::test_ladder_against_hand_sum`` compares the ladder's segment current with a hand sum at that current.
   * - 21
     - Setup and hold tables of 5 × 5 points for two sequential cells take CI past 60 minutes on two cores.
     - serious
     - Constraint tables of at most 3 × 3 points, each search seeded from its neighbour, and CI timed on two cores at every step.
     - The characteriser's constraint tables are 3 × 3, each point seeded from its neighbour and the fall table from the rise table, 2 to 9 runs a point; both sequential cells at both corners take 1418 runs, 3.5 minutes a corner on eight jobs (``make lib`` at commit 764925a). CI is timed under ``taskset -c 0,1`` in the closing note of step 5.
   * - 22
     - A divider with its slave clock pair swapped toggles 32 times in 32 input periods at 78 GHz, so a count alone passes it.
     - moderate
     - A passing frequency also needs a fixed output phase, and the clock-swap fault must fail the low-frequency row too.
     - The rate judge ``glowswing/rate.py`` holds every output edge to 0.1 input period of the edges' mean phase, taken on the circle. ``tests/test_rate.py::test_swapped_clock_pair_fails_on_phase`` passes the count and swing of the finding's case and fails it on phase. On the schematic divider with the slave's clock pair swapped, ``tests/test_divider.py::test_swapped_slave_clock_fails`` fails it at 40 GHz, where the search starts. The same schematic locks to the clock and passes the rule at 60 GHz (the divider study note, section The swapped clock), so the search's first step and the low-frequency row are what catch it. The clock-swap fault entries on div2_fmax and div2_low come with ``cml_div2_1`` in step 5 and stay in ``signoff/pending``.
   * - 23
     - The plan's latch at 2 mA with today's bias divides only to about 65 GHz at the slow corner.
     - serious
     - A schematic divider study picks tail current, swing, follower current, bias temperature behaviour, topology and a wiring budget before the latch is drawn.
     - The divider study note, whose table is made by ``make study``. The VBE/R bias takes the plan's 2.5 mA latch from 61 GHz to 57 GHz at the slow corner, and ``cml_bias_1`` now carries a ΔVBE/R part that holds its current hot. No point reaches 80 GHz at the slow corner within 22 mW at schematic level. The chosen point, with 2.25 mA latches and an output stage that takes the load buffer off the slave, reaches 70 GHz there and 105.6 GHz at the typical corner, so the miss stays open in ``signoff/pending`` as plan:study:div2_slow_fmax until the extracted divider's rate bench judges it in step 5.

Review of the rail rebuild and of the latch, flip-flop and divider
------------------------------------------------------------------

These findings came from a reading of steps 4 to 6 with the project's benches and ladder at schematic level. Findings 25 and 26 are covered now. Findings 24 and 27 concern cells that later steps draw, and stay open until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 24
     - A 1 GHz sine through one buffer reaches the divider with a 130 ps edge, both latches are transparent together, and the divider toggles four times in two input periods.
     - serious
     - A max_transition on CK and CK_N of the flip-flop and divider, below the failing edge with margin, and the low-frequency row's sine through enough buffers to meet it. Rate runs step at most 0.5 ps.
     - The flip-flop's part: the characteriser finds the failing clock edge on the extracted ``cml_dff_1`` wired as a toggle at 1 GHz (59.2 ps typical, 56.3 ps slow), CK and CK_N of both sequential cells carry 0.7 times it as max_transition (41 ps and 39 ps) and the slew index ends there, and ``tests/test_characterise_sequential.py::test_committed_clock_limit_on_the_extracted_flip_flop`` holds the committed limit and a case just past the failing edge that must toggle more than once a period. The divider's part, its low-frequency row and the clock-swap fault come with ``cml_div2_1`` in step 6.
   * - 25
     - The ladder spread a cell's current evenly over its joins, two of the buffer's three VEE joins being substrate ties, so its figures read low.
     - serious
     - Every generator records each join's current, ties at zero, and the ladder places each current at its join. The rule is the process specification's density in every layer, and the rail is picked on the corrected model.
     - ``tests/test_rails.py::test_buffer_ties_carry_no_current`` on the built buffer, the records' own tests in the same file, ``test_block_before_the_rule_fails_it`` on the block of d365c0e, and the rail study (``tests/test_rail_study.py``). On the corrected model two facing rows of buffers read 5.8 mA in a segment and 0.51 mA in a stitch cut, against the finding's 4.83 mA and 0.43 mA, because every cell may sit in its worst state and the cuts are taken at 5 Ω as well as 20 Ω (the rail note). The redrawn cells pass the per-cell rail test (``tests/test_cell_rails.py``, 83.8 % on the buffer), and the block rebuilt on them meets every rail row (60.0 %, 0.026 mA), from ``make block`` at commit c537358.
   * - 26
     - VBE(I) scaled from the 2 mA figure by a logarithm runs a 1 mA stage 15 % high, and a follower's pull-down follows VCC and the resistor corner.
     - serious
     - VBE(I) from the kit's model, every strip sized from its simulated worst current, and the stage's swing chosen again.
     - ``tests/test_parameter_sets.py``: the generators take VBE(I) from a table of the kit's model and size every strip from the worst current of its parameter set on ``cml_bias_1``, and each set (2 mA, 2.25 mA and 1 mA tails, 0.75 mA follower pull-downs) is simulated on ``cml_bias_1`` and held within 3 % of its nominal share of the buffer's tail. The 1 mA stage with the logarithm's RE runs 9.9 % high against the buffer's tail in the same test. The stage's swing is chosen again with the divider in step 6, and the divider study's figures predate the table (plan:study:model_vbe).
   * - 27
     - Two latches side by side need about 34 µm of route on each latch node and the follower nodes span both latches, which the study's 3 fF per node did not carry.
     - moderate
     - A floorplan sketch first, the route lengths turned into capacitance, and the study's point quoted again before the layout.
     - The floorplan sketch and the chosen point quoted again at its wiring, 101.25 GHz typical and 67.8 GHz slow (the divider study note, section Wiring of the floorplan sketch). The finding's 65 GHz slow with 3 fF on each follower node did not hold on the study's bench, which gives 69.4 GHz there, so a femtofarad on the follower nodes costs a quarter to a fifth of one on the latch nodes. ``make wiring`` (``glowswing/wiring.py`` and its tests) holds the drawn cells against the sketch: the latch's nodes carry 5.2 and 5.4 fF and the flip-flop's 7.6 to 10.8 fF against the sketch's 3.9 to 4.4 fF, counting coupling to other signal nets, which the sketch left out. The excess stays open as ``plan:layout:latch_wiring`` until the divider is drawn in step 6.

Where step 5 departs from the plan
----------------------------------

Three measurements of step 5 disagree with the plan, and the library follows the measurements.

- The plan writes an npn13G2 in the CDL with m = Nx. The kit's KLayout LVS deck takes m for devices in parallel and pairs the eight-emitter Q5 of ``cml_bias_1`` written that way only with a parameter warning, which fails its run, so every CDL gives the emitter count as Nx with m = 1. ``make kit_lvs`` and ``tests/test_kit_lvs.py`` hold it (the library note, section Schematics).
- Finding 27 gives 65 GHz at the slow corner with 3 fF on each clock follower node. The study's bench gives 69.4 GHz there and 104.1 GHz typical, so a femtofarad on a follower node costs a quarter to a fifth of one on a latch node (the divider study note, section Wiring of the floorplan sketch).
- The plan's floorplan puts the latch's data pair and hold pair side by side in the order of the sketch. Drawn that way, each node's hold current ran 13 µm sideways beside the other node's and the first flip-flop read 12.7 fF on the master's Q. The cells put each node's two collectors side by side under its load instead (Q1, Q3, Q4, Q2), with the data pair's common emitter between the tiers. The drawn nodes still carry more than the sketch, which stays open as ``plan:layout:latch_wiring``.

Base current of a row of tails
------------------------------

- The bias and rail notes counted a tail's base current at 3 µA. The extracted cells give 4.2 µA typical and 9.4 µA slow at 125 °C, and one ``cml_bias_1`` feeds at most 27 ``cml_buf_1`` tails (sign-off row bias_row_tail).
