Design review findings
======================

The plan was read by three reviewers before any layout existed, and a second reading later added four cases. Each row below gives the failing case in short, how we answered it, and the test or sign-off item that now covers it. Rows whose part is built in a later step say so, and their items stay in ``signoff/pending`` until then.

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
     - Not covered yet. ``cml_dff_1`` and ``cml_div2_1`` are built in step 3, where signoff's logic and arcs checks judge them.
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
     - A rail segment carries at most 2.6 mA, and the strap pitch follows from the worst current of both rows on a rail (case 4 below).
     - Not covered yet. The rail-current check comes with the ``cml_clkdiv`` block in step 2.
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
     - The block's strap pitch is derived from the summed worst current of both rows on a rail, and each rail segment of the placed block is checked against 2.6 mA.
     - Not covered yet. The block is built in step 2, and its row stands in ``signoff/pending``.
