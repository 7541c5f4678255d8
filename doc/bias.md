# cml_bias_1

`cml_bias_1` is the row endcap that drives the VB rail. Every tail in the row is an npn13G2 (Nx = 1) with 100 Ω of rppd to VEE and its base on VB, so the tail current is set by VB alone. The cell makes VB from a VBE/R reference with a ΔVBE/R part beside it. The reference current is then the sum of two ratios of a base-emitter voltage to an rppd resistor, one falling and one rising with temperature. The supply appears only in the log of a small bias current.

## Circuit

The reference HBT Q2 is a copy of a tail, with the same four RE strips, but its emitter current runs on through the sense resistor RS to VEE. The sense HBT Q3 has its base-emitter junction across RS, and its collector pulls down the reference node REF, which is also Q2's base. If Q2 carries too much, Q3 turns on harder and pulls REF down, so the loop settles where the drop on RS is one VBE of Q3. Q2's current also feeds the ΔVBE/R part on the sense node (Q5 and RW, below):

    I(Q2) = VBE(Q3) / RS + (VBE(Q3) - VBE(Q5)) / RW

The follower Q4 drops REF by one VBE onto VB:

    VB = VBE(Q2) + I(Q2) * RE + VBE(Q3) - VBE(Q4)

Q3 and Q4 run at about the same current (0.3 mA each), so their VBEs cancel and VB is a tail's VBE at I(Q2) plus I(Q2) * RE. Every tail on VB copies I(Q2), which we set to 2.09 mA at 3.0 V and 25 °C.

VBE(Q3)/RS alone falls when hot, and the VBE/R cell that we drew first (kept as `benches/cml_bias_vbe.cdl` for the divider study) loses 8 % of its tail from 25 °C to 125 °C at 3.0 V. Q5 makes up for that. It is a diode-connected npn13G2 with eight emitters, its base and collector on SENSE and RW from its emitter to VEE. Q5 shares Q3's base voltage, so the drop on RW is the difference of the two VBEs, and since Q3 runs its 0.29 mA in one emitter and Q5 runs its current in eight:

    VBE(Q3) - VBE(Q5) = VT * ln(8 * I(Q3) / I(Q5))

By hand at 25 °C, with I(Q5) = 0.56 mA, this is 25.7 mV · ln 4.1 = 36 mV, or 0.48 mA in RW's 75.6 Ω. The model gives 43 mV on RW and 0.56 mA, about a quarter of Q2's 2.12 mA. VT is proportional to absolute temperature, so the share grows when hot while VBE(Q3)/RS falls, and RS is longer and has three strips instead of four so that the sum stays at 2.09 mA. At 3.0 V on the typical corner:

| T (°C) | Q5 and RW (mA) | RS (mA) | bench tail (mA) |
|---|---|---|---|
| −40 | 0.47 | 1.66 | 2.082 |
| 25 | 0.56 | 1.56 | 2.089 |
| 125 | 0.72 | 1.38 | 2.106 |

These are operating points of the cell with the bench's mirrored tail (collector at VCC − 1.8 V) and zero-volt probes in the emitters of Q2 and Q5, on this schematic over commit 12184c5. RS carries Q2's current less Q5's. The tail rises by 0.8 % from 25 °C to 125 °C. With ten emitters, the same RW and RS strips of 3.6 µm, the same run gives 2.088 mA at 25 °C and a rise of 1.7 %, and the cell would be 3.7 µm wider, so we use eight. The cell draws no more current than before, because Q5's share comes out of RS.

The lift diode Q1 feeds Q2's collector one VBE below VCC and keeps Q2's VCE under 1.4 V at 3.15 V. RP from VCC to REF supplies Q3's collector current and the base currents of Q2 and Q4. RD sits between REF and Q3's collector and holds Q3's VCE at 1.28 V at 3.15 V and −40 °C. Hot, Q3 carries more current and the drop on RD grows, so Q3's VCE falls to 0.83 V at 3.15 V and 125 °C. Its base-collector junction is still reverse biased there (VBC = −0.08 V), and each further 0.1 µm of RD takes about 20 mV from that VCE. Q4's collector goes to VCC through RC, which drops 0.9 V, and the bleed RB keeps Q4 at 0.3 mA when no tail draws base current.

Q3's current, and with it VBE(Q3), follows VCC through RP. Over 2.85 V to 3.15 V it moves the tail by 8 % to 9 %, more than in the VBE/R cell, because Q5's share follows I(Q3) too (0.67 mA to 0.76 mA at 125 °C, typical corner). Q3's current also rises with temperature, because REF falls, which offsets a part of the fall of VBE/RS when hot.

We did not use the plan's beta-helper loop (a current fed into Q2's collector, with the follower closing the loop onto Q2's base). It holds VB well against load, but the fed current must come down from VCC, and with only npn13G2 and rppd that means a resistor from VCC, which is the spread that design review finding 6 rules out. A VBE/R current can only be made as a current that flows down to VEE, so we put the reference HBT in that path and left the follower outside the loop.

## Devices

| instance | role | nets (c b e) or ends | value | strips (w × l, µm) |
|---|---|---|---|---|
| XQ1 | lift diode | VCC VCC REFC | npn13G2 Nx = 1 | |
| XQ2 | reference | REFC REF REFE | npn13G2 Nx = 1 | |
| XQ3 | sense | SENSEC SENSE VEE | npn13G2 Nx = 1 | |
| XQ4 | follower | FC REF VB | npn13G2 Nx = 1 | |
| XQ5 | ΔVBE device | SENSE SENSE WE | npn13G2 Nx = 8 | |
| XRE1 to XRE4 | reference RE | REFE, SENSE | 99.8 Ω | 4 × (0.60 × 0.665) |
| XRS1 to XRS3 | sense resistor | SENSE, VEE | 530 Ω | 3 × (0.60 × 3.47) |
| XRW1 to XRW5 | ΔVBE resistor | WE, VEE | 75.6 Ω | 5 × (0.60 × 0.615) |
| XRP | REF pull-up | VCC, REF | 3.53 kΩ | 0.50 × 6.68 |
| XRD | sense collector drop | REF, SENSEC | 2.63 kΩ | 0.50 × 4.90 |
| XRC | follower collector | VCC, FC | 3.00 kΩ | 0.50 × 5.63 |
| XRB | bleed | VB, VEE | 3.77 kΩ | 0.50 × 7.15 |

Values are at res_typ and 25 °C, from R = 260 · l / (w + 0.012) + 70 / w. Each strip is at least one square, which is why RW's strips are 0.615 µm long and not 0.6 µm. At 1.2 times their nominal current the RE strips (a quarter of 2.1 mA) run at 1.05 mA/µm and the RS strips (a third of 1.56 mA) at 1.04 mA/µm, against the 1.2 mA/µm limit. Q5's share does not follow the 1.2 factor, because it rises when hot, to 0.83 mA at 3.15 V, 125 °C and bcs resistors against 0.56 mA nominal. Q5, RW and their wiring are sized for 0.83 mA. The single strips carry 0.3 mA at most. The cell draws 2.71 mA at 3.0 V and 25 °C and up to 2.80 mA at 3.15 V on the typical corner, above the plan's 2.3 mA because Q3 and Q4 each need about 0.3 mA.

## Start-up

The cell has no state without current. With no current in Q2 the sense node is at VEE and Q3 and Q5 are off, so RP pulls REF up and turns Q2 and Q4 on. RP is therefore the start-up path as well as Q3's load.

The bench ramps VCC from zero in 1 ns and in 10 µs, from all nodes at zero, and reads a mirrored tail at the end of each run (100 ns and 12 µs). `startup_ok` is 1 only when both tails are within 1.6 mA to 2.4 mA. The test case `tests/cases/cml_bias_1_dead.cdl` is the cell without RP. It stays dead (a tail of a few nanoamps) and the bench prints `startup_ok = 0`.

The start-up runs set `chgtol=1e-16` and `trtol=1`. With the defaults, ngspice aborted most of the ramps with a NaN in an HBT's self-heating node and "timestep too small". The tighter charge tolerance makes the step control see the femtocoulomb charges of the HBTs, and every point then ran.

## Metal4 pins

The endcaps of neighbouring rows sit in one column, so a shared rail meets two bias cells, 6.8 mA at 1.2 times nominal, more than a rail segment can carry (the rail note). The cell therefore brings VCC and VEE up to 2 µm Metal4 bars over its own devices, centred 3.36 µm (VCC, over the lift diode Q1) and 10.08 µm (VEE, over RS) from its left edge, and the block's grid lands a strap of each net on them. Each bar reaches its rail drop through Via2, a Metal3 pad and Via3 (15 Via2 and 15 Via3 for VCC, 12 Via2 and 15 Via3 for VEE, where 2.52 mA needs 7), and the rail drops stay, so a cell with no strap works as before. We keep every Via3 at least 0.4 µm from the Metal3 rails, because the grid drops its own Via3 array where a strap crosses a rail. VB lies under the VEE rail's Metal3, so the cell also brings it out on a 1 µm × 2 µm Metal3 and Metal4 pin on the bleed wire, centred at 13.44 µm, halfway between the VEE bar and the next VCC strap of the 13.44 µm pattern, and the block joins the rows with one VB strap over each column of endcaps.

With Q5 the cell is 79 sites (37.92 µm) wide. The block's grid runs its own straps across the rest of it at 16.80 µm (VCC), 23.52 µm (VEE), 30.24 µm (VCC) and 36.96 µm (VEE) from the left edge, landing only on the rails, so the cell has no other Metal4 and Q5's wiring stays on Metal3 and below. Q5 and RW stand in a column of their own right of the strip columns, and a Metal3 run from the sense column feeds Q5's collector above the VB landing. RS moved two tracks to the right, so that its rail drop still lies under the VEE bar. With the Q5 change over commit 12184c5, `signoff run signoff/cml.toml -D run=-biasdraw -j 3 --only drawn` passed drc, lvs, lef, abutment, original and pex, and `signoff run signoff/cml.toml -D run=-biasdraw -j 3 --only spec` passed every bias, stress and buffer row.

## Results

Schematic level, kit models, the tail of `cml_buf_1` as load. The typical corner is tt with hbt_typ and res_typ, and the slow corner is ss with hbt_wcs, res_wcs and cap_wcs. The bench tail is the mirrored tail of `benches/bias.sp` with its collector at VCC − 1.8 V. The buffer columns come from `cml_buf_1` biased by the cell, with inputs at VCC and VCC − 0.3 V. The droop is the fall of VB when a 60 µA sink is added to it. VCE is limited only at 3.15 V.

| corner | VCC (V) | T (°C) | bench tail (mA) | startup_ok | buffer tail (mA) | swing (mV) | VB droop (mV) | largest VCE (V) | largest VBC (V) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 3.00 | 25 | 2.089 | 1 | 2.086 | 311.3 | 6.9 | 1.206 | 0.311 |
| typ | 2.85 | −40 | 2.001 | 1 | 1.986 | 298.3 | 6.0 | 1.475 | 0.298 |
| typ | 2.85 | 125 | 2.011 | 1 | 2.029 | 301.0 | 8.9 | 1.065 | 0.301 |
| typ | 3.15 | −40 | 2.157 | 1 | 2.139 | 321.2 | 5.8 | 1.281 | 0.321 |
| typ | 3.15 | 125 | 2.197 | 1 | 2.216 | 328.4 | 8.7 | 1.339 | 0.329 |
| slow | 2.85 | −40 | 1.837 | 1 | 1.823 | 295.3 | 6.7 | 1.513 | 0.309 |
| slow | 2.85 | 125 | 1.830 | 1 | 1.847 | 295.0 | 9.8 | 1.063 | 0.295 |
| slow | 3.15 | −40 | 1.985 | 1 | 1.969 | 318.8 | 6.5 | 1.323 | 0.319 |
| slow | 3.15 | 125 | 2.002 | 1 | 2.020 | 322.2 | 9.5 | 1.317 | 0.323 |

Made by `.venv/bin/python benches/bias_startup.py --junctions` on the schematic with Q5 and RW (`cdl/cml_bias_1.cdl` of this change, over commit 12184c5). The run prints every HBT's VCE and VBC in both input states.

The bench tail stays within 1.6 mA to 2.4 mA, from 1.830 mA (slow, 2.85 V, 125 °C) to 2.197 mA (typical, 3.15 V, 125 °C), and no longer falls when hot. The largest VCE at 3.15 V is 1.339 V, on the reference HBT Q2 at the typical corner and 125 °C, 61 mV under the 1.4 V aim. Q2's VCE is VCC less the VBEs of Q1 and Q3 and the drop on RE, none of which RD touches. Q3 peaks at 1.323 V (slow, −40 °C). The 1.51 V at 2.85 V is Q3 too, where VCE is not limited. The spec run on the extracted cells (under Metal4 pins) gives 1.3386 V on Q2 and 1.3226 V on Q3. The largest forward VBC is 0.329 V, on a pair device of the buffer at the typical corner, 3.15 V and 125 °C. Within the bias cell it is 0.215 V on Q2, and Q5 sits at VBC = 0.

VB falls by 6 mV to 10 mV under a 60 µA sink, which is more than the 1 mV aimed for. The follower runs at 0.3 mA, so its emitter resistance is about 90 Ω. The drop scales with the load, so a row fed from both ends sees half of it. Running Q4 at more current lowers the drop in proportion and adds to the cell's current.

## Tails on one endcap

Every tail on VB takes its base current from the follower. On the extracted cells a `cml_buf_1` tail draws 4.2 µA at the typical corner (3.0 V, 25 °C) and 9.4 µA at the slow corner (2.85 V, 125 °C), where the HBT's current gain at 2 mA falls to about 170, and up to 11.1 µA at 3.15 V and 125 °C. A row of real tails therefore droops VB several times further at the slow corner and 125 °C than at the typical corner, and further than the 60 µA sink above. The bench `benches/bias_row.sp` puts `cml_buf_1` cells with static inputs on the VB of one `cml_bias_1`, with no rail resistance, and measures one tail on an endcap of its own, one in a row of 27 and one in a row of 28. The sign-off row bias_row_tail holds the tail in a row of 27 to bias_tail's 1.6 mA to 2.4 mA at both corners, 2.85 V and 3.15 V, −40 °C and 125 °C.

| corner | VCC (V) | T (°C) | one tail (mA) | tail of 27 (mA) | base current (µA) | VB droop with 27 (mV) | tail of 28 (mA) |
|---|---|---|---|---|---|---|---|
| typ | 3.00 | 25 | 2.086 | 2.001 | 4.18 | 12.2 | 1.998 |
| typ | 2.85 | −40 | 1.986 | 1.949 | 2.09 | 5.4 | 1.948 |
| typ | 2.85 | 125 | 2.029 | 1.869 | 6.56 | 23.4 | 1.864 |
| typ | 3.15 | −40 | 2.139 | 2.096 | 2.47 | 6.2 | 2.094 |
| typ | 3.15 | 125 | 2.216 | 2.033 | 7.67 | 26.1 | 2.027 |
| slow | 2.85 | −40 | 1.823 | 1.766 | 3.19 | 9.2 | 1.764 |
| slow | 2.85 | 125 | 1.847 | 1.611 | 9.40 | 38.4 | 1.596 |
| slow | 3.15 | −40 | 1.969 | 1.903 | 3.75 | 10.4 | 1.901 |
| slow | 3.15 | 125 | 2.020 | 1.771 | 11.05 | 39.8 | 1.763 |

Made by `signoff sim signoff/cml.toml bias_row` on the extracted cells at commit 68c6c75, and at 3.0 V and 25 °C with `--corner typ_3p00V_25C --at vdd=3.0 --at temp=25`. The droop is VB of the lone tail's endcap less VB of the row's.

One `cml_bias_1` can feed at most 27 `cml_buf_1` tails. At the slow corner, 2.85 V and 125 °C, a tail of 27 carries 1.611 mA and a tail of 28 carries 1.596 mA, under bias_tail's 1.6 mA. We have not run rows of latches or flip-flops. Their tails run at 2.25 mA and draw more base current each, so a `cml_latch_1` counts as more than one tail and a `cml_dff_1` as more than two.

## Device bench

`benches/devices.sp` is a plain deck on hbt_typ that prints VBE at 1 mA and 2 mA from −40 °C to 125 °C under two conditions, and the fT peak. The plan's VBE table matches the common-base run, with the collector 1.0 V above the base (VCE ≈ 1.9 V), to within 0.4 mV. At VCE = 1.0 V the self-heating is lower and VBE comes out 8 mV higher at 1 mA and 16 mV higher at 2 mA.

| T (°C) | VCB = 1.0 V, 1 mA | VCB = 1.0 V, 2 mA | VCE = 1.0 V, 1 mA | VCE = 1.0 V, 2 mA |
|---|---|---|---|---|
| −40 | 0.918 V | 0.953 V | 0.927 V | 0.969 V |
| 25 | 0.870 V | 0.908 V | 0.878 V | 0.924 V |
| 125 | 0.789 V | 0.833 V | 0.797 V | 0.848 V |

The fT peak, where |h21| crosses one, is 424 GHz at 2.4 mA (VCE = 1.2 V, 25 °C, VBE stepped in 5 mV to 10 mV steps). To run the deck by hand, copy the kit's `.spiceinit` beside it and run `PDK=ihp-sg13g2 ngspice -b devices.sp`. `tests/test_devices.py` runs it and compares the common-base figures with the table within 5 mV.
