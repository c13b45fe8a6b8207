Sizing the LNA core
===================

The LNA core of each kit is sized with the method of *A Novel Design and Optimization Approach for Low Noise Amplifiers (LNA) Based on MOST Scattering Parameters and the gm/ID Ratio*. The method library, its sweeps and its constants are described in ``doc/method.rst``. This guide covers what follows from them. That is the bias network over the corners, the maps of gain, noise figure and stability, the chosen point of each kit, and the check of the prediction against ngspice.

Every figure on this page comes from ``make sizing KIT=sky130`` and ``make sizing KIT=ihp`` on this revision, except the speed table, which comes from ``make speed`` on both kits.

Running the sizing
------------------

You size one kit with ``make sizing KIT=sky130`` or ``make sizing KIT=ihp``. The target runs the steps below in order and stops at the first that fails. It takes about 45 s on SKY130, most of it loading the kit's models, and about 7 s on SG13G2.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Step
     - Command
     - Output
   * - reference sweep, fit and kit comparison
     - ``sizing/run_sweep.sh``, ``sizing/process.tcl``, ``sizing/compare.tcl``
     - ``sizing/KIT/process.tcl``
   * - device sweeps at their own bias
     - ``sizing/sweeps.tcl`` lists them, then ``run_sweep.sh`` and ``process.tcl`` for each
     - ``sizing/KIT/m1_tt.tcl``, ``m2_tt.tcl``, ``m1_ss.tcl``, ``m2_ss.tcl``, ``m3_tt.tcl``
   * - resistor kinds
     - ``sizing/run_resistors.sh``, ``sizing/resistors.tcl``
     - ``sizing/KIT/resistors.tcl``
   * - cascade cross-check
     - ``sizing/run_stages.sh``, ``sizing/cascade_xcheck.py``
     - PASS or FAIL
   * - maps
     - ``tclsh sizing/maps.tcl KIT PROCESS_CS PROCESS_CG OUTDIR``
     - tables, ``report.txt``, ``points.tcl`` and PNG maps in ``build/sizing/KIT/maps/``
   * - chosen point
     - ``tclsh sizing/choose.tcl KIT OUTPUT CANDIDATES``
     - ``sizing/lna_KIT.tcl`` and ``build/sizing/KIT/candidates.txt``
   * - bias network over the corners
     - ``tclsh sizing/bias.tcl KIT SIZING OUTDIR``
     - ``bias.txt`` and ``summary.tcl`` in ``build/sizing/KIT/bias/``
   * - agreement with ngspice
     - ``tclsh sizing/agreement.tcl KIT SIZING PROCESS_M1 PROCESS_M2 OUTDIR``
     - ``agreement.txt`` in ``build/sizing/KIT/agreement/``

The files under ``sizing/KIT/`` and the sizing files ``sizing/lna_KIT.tcl`` are generated and committed. Each names its generator in its first lines. CI runs ``make sizing`` on both kits and fails when any of them differs from the committed one, so a change of the kit, a sweep or the method shows up as a change that you commit on purpose. The design settings that the steps share, such as the current, the cascode node voltage and the grids, are in ``sizing/settings.tcl``.

The device sweeps
-----------------

The reference sweep of ``doc/method.rst`` holds every device at half the supply with its source and bulk at ground. In the cascode, M1 sits between ground and the cascode node and M2 between the node and the filtered rail, with its bulk under its source. A first run of the agreement check on a trial cascode showed what that costs on SKY130. At the same VGS, M1 drew 1.96 mA at its real drain voltage of 0.42 V against the 2.79 mA that the table at 0.9 V predicted, and S21 of the CS stage came out 2.3 dB high.

Each device is therefore swept at the bias it sees in the core, and the library reads the constants of that sweep for that device. ``sizing/sweeps.tcl`` works the biases out from the settings. The node voltage is a setting, the rail is the supply less the drop across RF, and the ss rail takes the supply 10% low.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Corner
     - Temperature
     - SKY130 VDS, VSB
     - SG13G2 VDS, VSB
     - Used for
   * - ``m1_tt``
     - tt
     - 27 C
     - 0.45 V, 0
     - 0.30 V, 0
     - M1 and the CS stage
   * - ``m2_tt``
     - tt
     - 27 C
     - 1.04 V, 0.45 V
     - 0.82 V, 0.30 V
     - M2 and the CG stage
   * - ``m1_ss``
     - ss
     - 85 C
     - 0.45 V, 0
     - 0.30 V, 0
     - M1 at the ss current
   * - ``m2_ss``
     - ss
     - 85 C
     - 0.97 V, 0.45 V
     - 0.73 V, 0.30 V
     - M2 at the ss current
   * - ``m3_tt``
     - tt
     - 27 C
     - 0.80 V, 0
     - 0.55 V, 0
     - the diode-connected reference M3

The constants of these sweeps are not compared with kit figures, because the kit figures of ``sizing/compare.tcl`` are read at the reference bias. Their quality shows in the agreement check below.

The bias network over the corners
---------------------------------

``sizing/bias.tcl`` simulates the DC core alone. It holds RF from the supply to ``vload``, the resistor-referenced mirror (R1 into M3, R2 to the M1 gate), the M2 gate divider RB1 and RB2, and M1 and M2 as the load, with the bench inductors as DC shorts. It reads every size from the sizing file and uses the kit's own transistor models. It runs the ten corners and crossings below, and 30 mismatch samples at the crossing that draws the most current.

On SKY130 the sweep writes each res_xhigh_po as the project's linear copy in ``models/res_linear_sky130.spice``. The kit writes the body of that resistor as a voltage-dependent element, which ngspice simulates without its temperature coefficient of about -2.5e-3/K, so a res_xhigh_po reads the same at -40 C and 85 C in the kit model. The copy restores the coefficient, and the sweep judges the current with it. res_high_po keeps the kit model, whose coefficient holds in simulation.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - Supply
     - Temperature
   * - tt
     - tt
     - typical
     - nominal
     - 27 C
   * - ss
     - ss
     - high
     - -10%
     - 85 C
   * - ff
     - ff
     - low
     - +10%
     - -40 C
   * - ss_cold_low
     - ss
     - high
     - -10%
     - -40 C
   * - ff_hot_low
     - ff
     - low
     - -10%
     - 85 C
   * - ff_hot_high
     - ff
     - low
     - +10%
     - 85 C
   * - ss_low_passives
     - ss
     - low
     - -10%
     - 85 C
   * - ff_high_passives
     - ff
     - high
     - +10%
     - -40 C
   * - sf, fs
     - sf, fs
     - typical
     - nominal
     - 27 C

On SKY130 each corner is put together from the kit's parameter and model files, because the kit's own ss and ff sections carry nominal passives. On SG13G2 ``res_bcs`` is the low resistance and ``res_wcs`` the high one.

The check fails when any corner draws more than the specification's 5 mA, when the mismatch mean plus 3 sigma at ff_hot_high passes 5 mA, when M1 or M2 keeps less than 50 mV of VDS - VDSAT at any corner, or when ``vload`` of SG13G2 falls under 1.0 V at ss or ss_cold_low. It also fails when the ss current falls under the share of the tt current at which the chooser evaluates the point (``ss_ratio`` in the settings). A missing corner, a failed run or an unparsed result fails it too.

The tt current of each kit was set from this sweep. With the chosen point, SKY130 at 3.0 mA reaches 4.60 mA at ff_hot_high with mismatch, and SG13G2 at 2.8 mA reaches 4.85 mA. SG13G2 has the least room, 3% under the limit. The ss current is 0.71 and 0.68 of the tt current, above the 0.65 at which the point is chosen.

On SKY130 R1, which sets the reference current, is a res_high_po. As a res_xhigh_po with its coefficient restored, R1 fell by 13% from 27 C to 85 C. The sweep's own decks for the earlier sizing file, with R1 a res_xhigh_po of 1.41 um and every res_xhigh_po written as the linear copy, took the ff_hot_high crossing to 5.13 mA at mean plus 3 sigma (4.73 mA mean, one sample at 5.07 mA) and ss_cold_low to 0.56 of the tt current. That was a single run of those decks before the sweep itself took the copy. The res_high_po rises with heat instead (body tc1 of 0.514e-3/K), against the falling VGS of M3, so in ``make sizing`` the same crossing now comes to 4.60 mA, and ss_cold_low to 0.64 of the tt current.

.. list-table:: SKY130, currents in mA, voltages in V, margins (VDS - VDSAT) in mV
   :header-rows: 1

   * - Corner
     - Supply
     - Temp.
     - idd
     - idd / tt
     - vload
     - node
     - M1 margin
     - M2 margin
   * - tt
     - 1.80
     - 27
     - 2.985
     - 1.000
     - 1.496
     - 0.452
     - 353
     - 914
   * - ss
     - 1.62
     - 85
     - 2.128
     - 0.713
     - 1.372
     - 0.357
     - 246
     - 873
   * - ff
     - 1.98
     - -40
     - 4.194
     - 1.405
     - 1.614
     - 0.551
     - 469
     - 954
   * - ss_cold_low
     - 1.62
     - -40
     - 1.911
     - 0.640
     - 1.403
     - 0.353
     - 281
     - 960
   * - ff_hot_low
     - 1.62
     - 85
     - 2.873
     - 0.963
     - 1.363
     - 0.397
     - 285
     - 826
   * - ff_hot_high
     - 1.98
     - 85
     - 4.312
     - 1.444
     - 1.594
     - 0.547
     - 423
     - 881
   * - ss_low_passives
     - 1.62
     - 85
     - 2.725
     - 0.913
     - 1.377
     - 0.335
     - 214
     - 885
   * - ff_high_passives
     - 1.98
     - -40
     - 3.263
     - 1.093
     - 1.608
     - 0.570
     - 497
     - 941
   * - sf
     - 1.80
     - 27
     - 3.209
     - 1.075
     - 1.473
     - 0.468
     - 366
     - 871
   * - fs
     - 1.80
     - 27
     - 2.768
     - 0.927
     - 1.518
     - 0.435
     - 338
     - 958

The 30 mismatch samples at ff_hot_high on SKY130 have a mean of 4.291 mA and a sigma of 0.103 mA, which gives 4.601 mA at mean plus 3 sigma.

.. list-table:: SG13G2, currents in mA, voltages in V, margins (VDS - VDSAT) in mV
   :header-rows: 1

   * - Corner
     - Supply
     - Temp.
     - idd
     - idd / tt
     - vload
     - node
     - M1 margin
     - M2 margin
   * - tt
     - 1.20
     - 27
     - 2.817
     - 1.000
     - 1.115
     - 0.298
     - 137
     - 648
   * - ss
     - 1.08
     - 85
     - 1.907
     - 0.677
     - 1.018
     - 0.237
     - 76
     - 618
   * - ff
     - 1.32
     - -40
     - 3.964
     - 1.408
     - 1.212
     - 0.356
     - 198
     - 681
   * - ss_cold_low
     - 1.08
     - -40
     - 1.639
     - 0.582
     - 1.027
     - 0.193
     - 67
     - 705
   * - ff_hot_low
     - 1.08
     - 85
     - 3.032
     - 1.076
     - 0.997
     - 0.282
     - 100
     - 524
   * - ff_hot_high
     - 1.32
     - 85
     - 4.428
     - 1.572
     - 1.199
     - 0.394
     - 202
     - 597
   * - ss_low_passives
     - 1.08
     - 85
     - 2.250
     - 0.799
     - 1.018
     - 0.224
     - 59
     - 625
   * - ff_high_passives
     - 1.32
     - -40
     - 3.351
     - 1.190
     - 1.211
     - 0.370
     - 218
     - 675
   * - sf
     - 1.20
     - 27
     - 2.642
     - 0.938
     - 1.121
     - 0.283
     - 127
     - 675
   * - fs
     - 1.20
     - 27
     - 3.010
     - 1.069
     - 1.110
     - 0.313
     - 149
     - 624

The 30 mismatch samples at ff_hot_high on SG13G2 have a mean of 4.431 mA and a sigma of 0.140 mA, which gives 4.852 mA at mean plus 3 sigma.

Three results of the sweep matter for later work.

* The slow, cold, low-supply crossing carries 0.64 of the tt current on SKY130 and 0.58 on SG13G2, less than the 0.65 at which the point was chosen. The point is not evaluated there, and the crossings run on the core must show GA and NF at that crossing. The row ``lewrfcells:crossings`` says so.
* ``vload`` of SG13G2 falls to 0.997 V at ff_hot_low. The plan's 1.0 V budget covers ss and the slow, cold crossing only, so the check does not judge this corner.
* The kit's SKY130 mismatch scales with the square root of ``w l mult``. A device written with ``mult=1 m=N`` copies one finger's draw to all N fingers and overstates the spread, about twice in sigma at this point. The bias decks write ``mult=N m=N``, and the mismatch benches of the core must do the same.

The maps
--------

``sizing/maps.tcl`` follows the method's sections 3.1 to 3.3. It characterises the CS stage (with the bench's degeneration L1 of 0.5 nH) and the CG stage alone for every finger count from 8 to 192 in steps of 8 (of 2 um on SKY130 and 4 um on SG13G2) and every gm/ID from 5 to 20 /V in steps of 0.5. It takes the finger count of the largest GA of each stage (the gain design) and of the smallest NF (the noise design). It then maps GA, NF and K of the cascade over (gm/ID)CS x (gm/ID)CG at those sizes. P1 is the pair of stage optima read on the map, and P2 is the map's own best point. As in the method, each stage carries the current that its size and gm/ID give, so the two currents differ across the map.

.. list-table:: Stage optima
   :header-rows: 1

   * - Kit
     - Optimum
     - Fingers
     - gm/ID (1/V)
     - Current (mA)
     - GA (dB)
     - NF (dB)
     - K
   * - SKY130
     - CS max gain
     - 144
     - 6.5
     - 14.74
     - 14.62
     - 0.63
     - 0.784
   * - SKY130
     - CG max gain
     - 192
     - 12
     - 6.41
     - 12.41
     - 0.61
     - 1.000
   * - SKY130
     - CS min noise
     - 192
     - 5
     - 28.61
     - 14.28
     - 0.45
     - 0.898
   * - SKY130
     - CG min noise
     - 192
     - 5
     - 31.77
     - 11.52
     - 0.34
     - 1.000
   * - SG13G2
     - CS max gain
     - 64
     - 7
     - 13.80
     - 13.30
     - 0.60
     - 0.754
   * - SG13G2
     - CG max gain
     - 192
     - 6.5
     - 52.84
     - 13.54
     - 0.19
     - 1.000
   * - SG13G2
     - CS min noise
     - 192
     - 5
     - 76.11
     - 10.62
     - 0.21
     - 0.986
   * - SG13G2
     - CG min noise
     - 192
     - 5
     - 91.64
     - 13.37
     - 0.15
     - 1.000

.. list-table:: P1 and P2 of both designs
   :header-rows: 1

   * - Kit
     - Point
     - (gm/ID)CS / (gm/ID)CG (1/V)
     - Currents (mA)
     - GA (dB)
     - NF (dB)
     - K
   * - SKY130
     - gain P1
     - 6.5 / 12
     - 14.74 / 6.41
     - 27.12
     - 0.65
     - 1.002
   * - SKY130
     - gain P2
     - 6 / 13
     - 16.61 / 5.07
     - 27.16
     - 0.63
     - 1.041
   * - SKY130
     - noise P1 = P2
     - 5 / 5
     - 28.61 / 31.77
     - 25.88
     - 0.46
     - 0.996
   * - SG13G2
     - gain P1 = P2
     - 7 / 6.5
     - 13.80 / 52.84
     - 26.82
     - 0.60
     - 0.820
   * - SG13G2
     - noise P1 = P2
     - 5 / 5
     - 76.11 / 91.64
     - 23.96
     - 0.23
     - 1.005

The maps reproduce the method, and they also show why its points cannot be the design. Every optimum except the gain optimum of the CS stage sits at the largest size of the grid, and the noise optima also sit at its lowest gm/ID. Their currents are 5 to 92 mA a stage, far above the current budget. More current and more width keep improving GA and NF as long as nothing limits them. With the gate at an ideal ground and no gate resistance, the CG stage has K of exactly 1, because its Y matrix then has real off-diagonal entries. Several gain-design points have K under 1, since the maps leave out the output resistor RD that the core uses for stability.

The figures below are the gain design's GA and K maps and the noise design's NF map. ``make sizing`` draws all six maps of each kit with gnuplot into ``build/sizing/KIT/maps/``, and these copies of three of them were made by ``sizing/maps.tcl`` in that run.

.. image:: sizing/sky130_gain_ga.png
.. image:: sizing/sky130_gain_k.png
.. image:: sizing/sky130_noise_nf.png
.. image:: sizing/ihp_gain_ga.png
.. image:: sizing/ihp_gain_k.png
.. image:: sizing/ihp_noise_nf.png

The chosen point
----------------

``sizing/choose.tcl`` turns the method toward the core as it will be built. M1 and M2 carry the same current, which is the tt current of the bias sweep less the divider and the reference currents. For every pair of finger counts of the grid, each device's gm/ID follows from that current. The cascade holds the CS stage with L1, the CG stage, and RD of 600 ohm as a shunt at the output, which is how the core damps its load. RD's noise enters Friis' formula as a third stage. The chooser evaluates each pair twice.

* At tt, with the tt constants and current, where it asks for the budget's 12.5 dB of GA and 2.5 dB of NF.
* At ss and 85 C, with the ss constants and 0.65 of the tt M1 current, where it asks for the specification's 10 dB and 3.5 dB.

A pair meets the targets when it keeps 0.5 dB beyond all four, and K exceeds 1 at both corners. The 0.5 dB covers the largest S21 error that the agreement check shows on either kit. Of the pairs that meet the targets, the chooser takes the one with the fewest fingers in total, since width adds input capacitance and area. Every pair and its figures are in ``build/sizing/KIT/candidates.txt``.

The reference current follows from M3's own sweep at M1's gate voltage. M3 sits at a higher drain voltage than M1, so the mirror ratio is not the finger ratio. R1 then drops the rest of ``vload``, and the divider puts the M2 gate at the node voltage plus M2's VGS from its sweep with the source at the node.

Each resistor takes the kind that ``resistor_roles`` of the settings names, and its length follows from the kind's straight-line fit over three lengths at tt (``sizing/resistors_KIT.sp``).

.. list-table:: Resistor kinds of SKY130
   :header-rows: 1

   * - Kind
     - Device
     - Serves
     - Reason
   * - bias
     - res_xhigh_po, 1.41 um
     - RB1, RB2
     - the divider's ratio does not move with temperature, since both legs have the same coefficient
   * - reference
     - res_high_po, 0.69 um
     - R1
     - its positive temperature coefficient works against M3's falling VGS, and the kit model keeps it
   * - gate
     - res_xhigh_po, 0.35 um
     - R2
     - R2 carries no DC, and 40 kohm fits in 5.45 um of body
   * - supply
     - res_high_po, 5.73 um
     - RF
     - its kit model holds the contacted heads that the layout extracts
   * - load
     - res_xhigh_po, 5.73 um
     - RD
     - 600 ohm in a short, wide body

On SG13G2 every resistor is an rppd, of the bias kind but RF (supply) and RD (load). Its model keeps its noise and temperature coefficient in ngspice.

R2 is 40 kohm on SKY130. The kit simulates res_xhigh_po without thermal noise, and with its noise restored by the linear copy, R2 of 10 kohm cost 0.20 dB of NF at ss on the extracted core. Its noise current into the gate falls with its value, so 40 kohm keeps the cost under the 0.1 dB that ``doc/benches.rst`` holds it to. SG13G2 keeps 10 kohm.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - Finger
     - 2 um x 0.15 um
     - 4 um x 0.13 um
   * - M1 fingers
     - 104
     - 72
   * - M2 fingers
     - 40
     - 40
   * - M3 fingers
     - 4
     - 2
   * - M1 and M2 current at tt
     - 2.821 mA
     - 2.668 mA
   * - (gm/ID)CS / (gm/ID)CG at tt
     - 12.36 / 8.63 /V
     - 13.51 / 10.66 /V
   * - GA / NF / K at tt
     - 13.72 dB / 1.52 dB / 3.38
     - 13.35 dB / 1.47 dB / 2.90
   * - M1 current at ss
     - 1.834 mA
     - 1.734 mA
   * - GA / NF at ss, 85 C
     - 10.53 dB / 2.46 dB
     - 10.51 dB / 2.26 dB
   * - M1 gate / M2 gate / node / vload
     - 0.813 / 1.385 / 0.45 / 1.494 V
     - 0.534 / 0.882 / 0.30 / 1.116 V
   * - R1 / R2 / RB1 / RB2
     - 4.91 / 40.0 / 2.71 / 34.6 kohm
     - 6.29 / 10.0 / 5.85 / 22.0 kohm
   * - RF / RD
     - 102 / 600 ohm
     - 30 / 600 ohm
   * - CF / CG
     - 20 / 2 pF
     - 40 / 2 pF
   * - conjugate-match source / load impedance
     - 43.7 + j196.3 / 322.4 + j237.2 ohm
     - 30.6 + j116.6 / 225.7 + j237.7 ohm

GA and NF here are the method's figures between 50 ohm ports, without matching networks. The sp and noise benches add the matching networks and will read higher gain. The conjugate-match impedances are the method's values of its section 3.4 and are given for reference only. The benches compute their own matching values from ngspice, as the design review's finding 4 requires. The binding margin on both kits is GA at ss, 0.53 dB and 0.51 dB above 10 dB.

The sizing file
---------------

``sizing/lna_KIT.tcl`` is data, not a script. Its comment lines are dropped and the rest is one Tcl dict in SI units.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Key
     - Value
   * - ``kit``, ``frequency``, ``supply``, ``temperature``
     - the kit name, the design frequency, the nominal supply and the design temperature in C
   * - ``m1``, ``m2``, ``m3``
     - ``model``, ``finger_width``, ``length``, ``fingers``
   * - ``r1``, ``r2``, ``rf``, ``rb1``, ``rb2``, ``rd``
     - ``model``, ``width``, ``length``, ``ohms`` (the nominal value that the length gives)
   * - ``cf``, ``cg``, and ``c1`` where it is placed
     - ``model``, unit cell ``width`` and ``length``, cell ``count``, ``farads`` asked for
   * - ``bias``
     - ``idd``, ``m1_current``, ``reference_current``, ``divider_current``, ``m1_gate``, ``m2_gate``, ``node``, ``vload``, ``m1_gm_id``, ``m2_gm_id`` at tt
   * - ``bench``
     - ``l1``, the ideal degeneration inductor of the benches
   * - ``method``
     - the method's figures at tt and ss and its conjugate-match impedances, for reference only

You read it with ``lew::read_sizing FILE KIT``, which works in tclsh and in Magic and returns the dict. ``lew::block NAME -kit K -from FILE`` reads it the same way. A missing file, unbalanced braces, an odd count, a missing or unknown key, a repeated key, a field that is not a positive number, a fractional finger count, a model of another kit, or a file of another kit stops the reader with a message that names the file and the key. The drawing of the core by ``lew::block`` is not built yet, so the command stops after the file has been read, and ``lewrfcells:primitive:block`` stays open.

Agreement with ngspice
----------------------

``sizing/agreement.tcl`` simulates the chosen sizes and bias at tt and 27 C in one ngspice run. The cascode holds the operating point, with the M1 and M2 gates at the sizing's voltages and L1 as a DC short. Copies of the CS and CG stages take their bias from its nodes through unit-gain sources, so each two-port sees the cascode's operating point. The run gives the S matrices of the CS stage, the CG stage and the whole cascode at 2.44 GHz. The check compares them with the method's prediction from the same sizing file and prints each entry's error, the prediction less the simulation.

An entry passes when its magnitude error is at most 1 dB and its phase error at most 10 degrees. An entry that misses fails the check unless ``signoff/pending`` lists it as ``lewrfcells:sizing:agreement:KIT:MATRIX:ENTRY`` with a reason. A listed entry that passes again also fails, so that its row is removed and a later miss is caught. A failed ngspice run, a missing or garbled result and a pending row that names no entry all fail the check.

.. list-table:: SKY130 at 2.44 GHz
   :header-rows: 1

   * - Matrix
     - Entry
     - Predicted (dB)
     - Simulated (dB)
     - Error (dB)
     - Predicted (deg)
     - Simulated (deg)
     - Error (deg)
     - Status
   * - cs
     - s11
     - -0.87
     - -0.88
     - +0.01
     - -27.6
     - -27.2
     - -0.4
     - ok
   * - cs
     - s12
     - -23.48
     - -23.47
     - -0.02
     - 75.1
     - 75.2
     - -0.1
     - ok
   * - cs
     - s21
     - 9.05
     - 8.86
     - +0.19
     - 141.9
     - 141.3
     - +0.7
     - ok
   * - cs
     - s22
     - -2.31
     - -2.27
     - -0.04
     - -17.0
     - -17.0
     - +0.0
     - ok
   * - cg
     - s11
     - -16.60
     - -17.61
     - +1.01
     - -166.2
     - -167.7
     - +1.6
     - listed miss
   * - cg
     - s12
     - -24.69
     - -24.79
     - +0.11
     - -4.5
     - -3.9
     - -0.5
     - ok
   * - cg
     - s21
     - 1.14
     - 1.03
     - +0.11
     - -4.5
     - -4.7
     - +0.2
     - ok
   * - cg
     - s22
     - -0.52
     - -0.52
     - -0.01
     - -4.7
     - -4.7
     - +0.0
     - ok
   * - cascode
     - s11
     - -0.82
     - -0.83
     - +0.01
     - -26.1
     - -25.9
     - -0.2
     - ok
   * - cascode
     - s12
     - -49.10
     - -49.09
     - -0.01
     - 70.9
     - 71.7
     - -0.7
     - ok
   * - cascode
     - s21
     - 9.26
     - 9.06
     - +0.21
     - 137.8
     - 137.0
     - +0.8
     - ok
   * - cascode
     - s22
     - -0.14
     - -0.13
     - -0.00
     - -5.7
     - -5.6
     - -0.0
     - ok

.. list-table:: SG13G2 at 2.44 GHz
   :header-rows: 1

   * - Matrix
     - Entry
     - Predicted (dB)
     - Simulated (dB)
     - Error (dB)
     - Predicted (deg)
     - Simulated (deg)
     - Error (deg)
     - Status
   * - cs
     - s11
     - -1.64
     - -1.59
     - -0.05
     - -46.3
     - -42.4
     - -4.0
     - ok
   * - cs
     - s12
     - -16.55
     - -16.87
     - +0.32
     - 66.1
     - 67.8
     - -1.7
     - ok
   * - cs
     - s21
     - 8.50
     - 8.52
     - -0.02
     - 132.1
     - 133.6
     - -1.5
     - ok
   * - cs
     - s22
     - -3.74
     - -3.61
     - -0.14
     - -27.6
     - -26.5
     - -1.1
     - ok
   * - cg
     - s11
     - -13.40
     - -13.73
     - +0.33
     - -168.5
     - -170.3
     - +1.8
     - ok
   * - cg
     - s12
     - -25.17
     - -25.14
     - -0.04
     - -6.8
     - -5.5
     - -1.3
     - ok
   * - cg
     - s21
     - 1.60
     - 1.56
     - +0.04
     - -6.8
     - -6.8
     - -0.1
     - ok
   * - cg
     - s22
     - -0.49
     - -0.50
     - +0.00
     - -8.3
     - -8.2
     - -0.1
     - ok
   * - cascode
     - s11
     - -1.44
     - -1.38
     - -0.06
     - -41.4
     - -37.9
     - -3.5
     - ok
   * - cascode
     - s12
     - -42.82
     - -43.08
     - +0.26
     - 61.2
     - 64.3
     - -3.1
     - ok
   * - cascode
     - s21
     - 9.01
     - 9.01
     - -0.01
     - 127.3
     - 128.9
     - -1.6
     - ok
   * - cascode
     - s22
     - -0.20
     - -0.19
     - -0.01
     - -9.4
     - -9.3
     - -0.2
     - ok

.. list-table:: Worst errors of each matrix
   :header-rows: 1

   * - Kit
     - Matrix
     - Magnitude
     - Phase
   * - SKY130
     - cs
     - +0.19 dB (s21)
     - +0.7 degrees (s21)
   * - SKY130
     - cg
     - +1.01 dB (s11)
     - +1.6 degrees (s11)
   * - SKY130
     - cascode
     - +0.21 dB (s21)
     - +0.8 degrees (s21)
   * - SG13G2
     - cs
     - +0.32 dB (s12)
     - -4.0 degrees (s11)
   * - SG13G2
     - cg
     - +0.33 dB (s11)
     - +1.8 degrees (s11)
   * - SG13G2
     - cascode
     - +0.26 dB (s12)
     - -3.5 degrees (s11)

The operating point of the run is close to the method's. On SKY130 M1 draws 2.802 mA against the method's 2.821 mA, and on SG13G2 2.643 mA against 2.667 mA. The cascode node sits within 1 mV of the sizing's node voltage on both kits.

One entry misses, S11 of the SKY130 CG stage, by 1.01 dB. It is listed in ``signoff/pending`` and does not fail CI. The entry lies near the match null, at -17 dB, where the input conductance of the stage, about 26 mS, is close to the 20 mS of the port. The method's conductance is 3% above the simulated one, and an error of 3% there moves S11 by about 0.9 dB, while the same error moves the large entries by hundredths of a dB. The miss was narrowed in three steps. The first two ran on earlier sizings, so their figures are not those of the tables above.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Step
     - Result on SKY130
   * - one characterisation at half the supply, as in the method, on the trial sizing of 48 and 32 fingers in ``tests/cases/sizing/``
     - M1 current 42% high at the cascode node. CS S21 +2.28 dB, CG S11 +4.16 dB, CG S12 +1.36 dB and cascode S21 +2.38 dB
   * - each device characterised at its own VDS and VSB, on a point of 56 and 16 fingers
     - CG S11 +1.24 dB, CG S12 +1.38 dB and cascode S12 +1.30 dB, with every other entry within 0.25 dB
   * - the Early voltage taken row by row from the sweep instead of one median, on the chosen point
     - CG S12 +0.11 dB and cascode S12 -0.01 dB. CG S11 remains at +1.01 dB

The remaining error lies in the CG input admittance, gm + gmb + gds loaded by the output port and the source-side capacitances. A 3% error there is within what the method's single n and its Table 1 capacitances can be expected to give, so the miss stays listed rather than tuned away.

Speed
-----

``make speed KIT=K`` runs ``sizing/speed.tcl``. It evaluates a 3 x 3 patch of the map around the chosen point in two ways. The Tcl method forms both devices, both stage matrices, the cascade, GA, K and the Friis noise figure, 200 times a point. ngspice runs one ``.sp`` of the cascode a point, with its VGS values from the method, timed from start to exit. The ratio is the mean of the ngspice time over the Tcl time of each point. The table gives the means of the nine points of one run of each kit on a machine of 8 cores. Runs of the same script have given Tcl times of 2.2 to 3.8 ms a point, so the times move by up to three quarters between runs, and only the order of the ratio carries meaning.

.. list-table::
   :header-rows: 1

   * - Kit
     - Tcl a point
     - ngspice a point
     - Ratio
     - Kit load in ngspice
     - ngspice analysis alone
   * - SKY130
     - 3.83 ms
     - 6.81 s
     - 1776
     - 6.77 s
     - 0.68 ms
   * - SG13G2
     - 3.75 ms
     - 161 ms
     - 43
     - 143 ms
     - 1.05 ms

Almost all of the ngspice time is the kit load. The analysis alone takes less time than a Tcl point, so a deck that loads the kit once and steps the bias in a ``.control`` loop would close most of the gap. Over the full map of 31 x 31 points, one ngspice run a point would take about 110 minutes on SKY130 and 2.5 minutes on SG13G2, against about 4 s in Tcl. The method's speed comes from skipping the simulator, not from faster arithmetic. ``build/sizing/KIT/speed/speed.txt`` holds the figure of every point.

What is not covered
-------------------

* The GA and NF of the chosen point at ss are the method's. No ngspice run of the cascode at ss and 85 C checks them yet. The sp and noise benches of the schematic will.
* The constants of the ss and device sweeps are not compared with kit figures.
* The method's figures leave out the matching networks, the gate resistance of the drawn M1 (``rg`` is 0 in the settings) and the wiring.
