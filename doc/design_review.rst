Design review
=============

The plan of lewrfcells was reviewed before any design work, and a second review of the plan and the specification followed. This page keeps each finding with the case that shows it, its severity, the fix in the design and the test or run that covers it. A finding whose test comes with a later part is open, and its row in ``signoff/pending`` is named in the last column.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 24 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 290 K noise source of ngspice sits at 317 K.
     - ngspice 45 adds 27 K to a resistor's ``temp=``, so ``temp=16.85`` reads 317 K at every corner. nf_diff came out 0.16 to 0.24 dB on trial SG13G2 stages.
     - blocker
     - The source and load are noiseless, F = 1 + inoise^2 / (4 k 290 K 50 ohm), and the ``.sp`` figure is referred to 290 K.
     - ``tests/benches/test_noise_method.py``, which runs the noise bench's own lines on a 3 dB pad at -40 C and 85 C by both methods, and the nf_xcheck rows, 0.073 to 0.091 dB on the extracted SKY130 core and under 1e-6 dB on the SG13G2 schematic. The SKY130 figure is the disagreement of ngspice's two noise methods on the kit's holistic transistor noise model, which ``studies/noise_methods.sp`` shows on a generic stage (finding C1 below). Open: the SG13G2 row after extraction.
   * - 2
     - The resistor-referenced bias moves more than budgeted.
     - Trial SG13G2 mirrors rose 34% from tt to ff and fell 28% at ss, so a 3.8 mA tt current fails idd at ff.
     - blocker
     - The tt current is set per kit from a sweep of the bias network over all corners and crossings, and GA and NF are closed at 0.65 times the tt current.
     - The bias sweep of ``make sizing`` (``sizing/bias.tcl``, tables in ``doc/sizing.rst``), which sets 3.0 mA on SKY130 and 2.8 mA on SG13G2, and the chosen points, which meet GA and NF at 0.65 times the tt current. The idd and ga rows hold at tt, ss and ff on the extracted SKY130 core (GA 16.4 dB at ss, 4.09 mA at ff) and on the SG13G2 schematic (GA 16.1 dB at ss). Open: the SG13G2 rows after extraction.
   * - 3
     - The input shunt inductor shorts the M1 gate bias.
     - Returned to ground, the shunt inductor at ``rfin`` took the gate to 0 V and idd fell to 0.20 mA.
     - blocker
     - The inductor reaches ground through an ideal DC block of at least 100 times the series capacitor.
     - Every bench returns the input shunt inductor through ``cblock``, and the rows ``gate_bias_sp``, ``gate_bias_noise`` and ``gate_bias_psrr`` hold the M1 gate of each bench within 50 mV of the op bench's span (``doc/benches.rst``).
   * - 4
     - Matching values from the prediction cannot match.
     - With abs(S11) = 0.93, a 10 degree error left S11 at -2.2 dB.
     - serious
     - The bench values are computed from ngspice ``.sp`` of the core at tt by a committed script.
     - ``benches/match.py`` and its tests on known loads in ``tests/benches/test_match.py``. The SKY130 networks are computed from the extracted core, as ``make matching`` does and ``.ci/run`` checks, and the s11 row reads -13.8 dB at worst after extraction (ss).
   * - 5
     - The decoupling gives under 20 dB of rejection at 2.44 GHz at ff.
     - 40 pF with 15 ohm gave 17.4 dB at ff, and 15.8 to 17.5 dB after extraction.
     - blocker
     - The rejection is budgeted as the ff filter less the extracted transfer from ``vload`` with 1 dB to spare, RF is about 30 ohm and CF about 40 pF.
     - The psrr_2g44 rows, 27.9 dB on the extracted SKY130 core and 27.8 dB on the SG13G2 schematic, both at ff, and the faults ``decap_removed``, which they catch at 12.6 dB and 7.2 dB. Open: the SG13G2 row after extraction.
   * - 6
     - SKY130 ``nf`` > 1 simulates another device than the drawn fingers.
     - W 96 um nf 24 gave 546 uA where 24 fingers of 4 um gave 410 uA.
     - serious
     - Schematics write each device at the finger width with ``m`` equal to the finger count.
     - The gallery rows ``rfmos_id`` and ``rfmos_ft`` in ``signoff/lew_cells_sky130.toml``, which hold the extracted 24-finger rfmos to its schematic.
   * - 7
     - A shared-diffusion stack fails LVS and cannot take the method's sizes.
     - A two-pair stack extracted as 4 devices and 7 nets against 2 and 6.
     - serious
     - The core uses ``-shared_diff 0``, and ``lew::stack -shared_diff 1`` refuses unequal fingers.
     - The gallery cells ``stack_shared`` (16 devices, one series pair a finger in the schematic) and ``stack_min_shared`` pass LVS, ``stack_core`` holds the core's unequal sizes with ``-shared_diff 0``, and ``tests/tcl/stack.test`` holds the refusal of unequal fingers, widths and lengths in both orders. Open: SG13G2 (``lewrfcells:primitive:stack``).
   * - 8
     - Two faults could not be caught as written.
     - A build that fails is no catch, and "every ring is closed" holds on a layout with no ring.
     - serious
     - nokit is a patch with ``command`` and ``says``, and the ring rule is stated per device.
     - The faults ``nokit``, ``ring_deleted`` and ``dnw_dropped`` of the gallery and the SKY130 core, the core's ``guard_ring_deleted`` and ``cg_gate_short``, and the no-ring case in ``tests/rules/test_ring_tub.py``. Open: the SG13G2 core's (``lewrfcells:fault:ihp_*``).
   * - 9
     - The CI time budget was not supported.
     - Two transient benches at 100 ns over three corners, twelve faults and two galleries added up to about 59 minutes on 2 cores.
     - serious
     - Short transient windows with ``tmax`` of 5 ps, and a table of stage times kept from the first issue.
     - ``doc/ci_times.rst``, renewed with every issue.
   * - 10
     - SG13G2 runs could load the wrong OSDI models.
     - This machine sets ``PDK=sky130A``, and the kit's ``.spiceinit`` loads its OSDI files through ``$PDK``.
     - serious
     - Every SG13G2 run sets ``PDK=ihp-sg13g2`` or loads the OSDI files by path.
     - ``tests/sizing/sweep.test``: the SG13G2 sweep run with ``PDK=sky130A`` in the environment shows the PSP model in its log, and the same deck with the kit's ``.spiceinit`` alone does not. ``tests/benches/test_ihp_models.py`` shows the PSP model of M1 in the project's own bench runs, its loss with ``PDK=sky130A``, and signoff's op run at tt giving the same supply current within 0.1%.

Second review
-------------

The second review read the plan and the specification and simulated nothing. Both of its cases concern the range crossings, which are not built yet, so the rule that each one asks for is written here and its case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 20 24 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The crossings run only the op bench, which cannot see lost gain, noise figure or rejection.
     - On SG13G2 at ss, 1.08 V and -40 C, the M2 gate-source voltage rises by nearly 90 mV against 85 C, so the M1 drain falls and M1 can leave saturation while the current falls and op passes more easily.
     - serious
     - Each crossing runs op, sp, noise and psrr on the extracted core, and every binding row must hold there before the corners count as closed.
     - ``make margins`` holds M1 and M2 in saturation on both schematics at ss, -40 C and low supply (277 mV for M1 on SKY130, 67.4 mV on SG13G2), and the benches run op, sp, noise and psrr at tt, ss and ff. Open: the crossings on the extracted core (``lewrfcells:crossings:binding_rows``).
   * - 2
     - The crossings leave out fast, hot and high supply, where the supply current is greatest.
     - With 3.4 mA at tt and a rise of 44% at ff, 4.90 mA is left with 2% below 5 mA, and warming from -40 C to 85 C lowers VGS of the reference by about 60 mV, which takes the current to about 5.3 mA.
     - serious
     - The crossings include ff, 85 C, supply 10% high and low resistance, and the tt current is set so that this point stays under 5 mA with mismatch.
     - The bias sweep runs this crossing with 30 mismatch samples and fails past 5 mA (4.60 mA on SKY130 with the res_xhigh_po temperature coefficient restored, 4.85 mA on SG13G2). ``make resnoise`` runs it once on the extracted SKY130 core without mismatch, 4.20 mA with the coefficient restored. Open on the extracted core: ``lewrfcells:crossings:ff_hot_high``.

Later findings
--------------

Findings 13 to 16 of the plan came from measuring the first primitives and a trial cascode, and from a reviewer of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 4 20 24 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The cascode is not unconditionally stable with the lossless bench load.
     - Trial sizes had K min of 0.1 to 0.25 between 0.1 and 1 GHz, and 1 kohm across the load gave 0.94 at ff on SKY130.
     - blocker
     - RD from ``rfout`` to ``vload`` inside the core, sized for K min of at least 1.1 at every corner.
     - The k and delta rows, with a least K from 0.1 to 10 GHz of 2.19 on the extracted SKY130 core (ff) and 1.43 on the SG13G2 schematic (tt). Open: the SG13G2 rows after extraction (``lna_core_ihp:spec:k``).
   * - 14
     - The rfmos gate resistance is too high for an LNA input.
     - The extracted 24-finger rfmos had 238 ohm (one end) and 154 ohm (both ends).
     - blocker
     - Every finger contacted into a metal gate bus, and M1 held under 10 ohm.
     - The gallery rows ``rfmos_rg`` and ``rfmos_both_rg``, with 32.6 ohm and 16.4 ohm after extraction against 45 ohm and 25 ohm, and the geometry tests of the gate bus. The core's own row ``m1_rg`` reads 5.41 ohm at tt after extraction against 10 ohm, on fingers of 2 um. The first layout, on fingers of 4 um, read 10.4 ohm, so the SKY130 point was chosen again on 2 um fingers. The extracted SKY130 core meets the nf row with 2.31 dB at ss. The gate network is still the largest contributor to its noise at tt, 48% of the output noise against 35% for M1 (``make noisebudget``, ``doc/benches.rst``).
   * - 15
     - A bare diode-connected M2 replica as the lower divider leg takes M1 out of saturation.
     - On SG13G2 at ss, -40 C and 1.08 V, M1 kept 48 mV of VDS against a 184 mV edge.
     - blocker
     - The divider ratio comes from the bias sweep, and M1 VDS - VDSAT of at least 50 mV is a column of that sweep.
     - The bias sweep, which fails under 50 mV at any corner. A plain divider holds it on both kits, with 214 mV (SKY130) and 59 mV (SG13G2) at the least. ``make margins`` runs the same check on both schematics. M1 keeps 244 mV (ss, 85 C) and 277 mV (ss, -40 C, 1.62 V) on SKY130, and 75.5 mV and 67.4 mV at 1.08 V on SG13G2, where vload stays at 1.018 V or more.
   * - 16
     - The 100 MHz rejection had little margin with a 3 pF output capacitor.
     - 3 pF into 50 ohm attenuates 100 MHz by about 20.5 dB.
     - serious
     - Output series capacitor of 1.5 pF or less, with the RF-CF filter adding at least 2 dB.
     - The matching generator stops past 1.5 pF and gives 0.43 pF on SKY130 and 0.46 pF on SG13G2. The psrr_100m rows read 41.2 dB on the extracted SKY130 core and 38.4 dB on the SG13G2 schematic at ff, and ``tests/benches/test_rejection.py`` holds the SKY130 figure to a hand calculation. Open: the SG13G2 row after extraction.

Findings from the sizing runs
-----------------------------

The runs of ``make sizing`` showed three more cases. Each is described in ``doc/sizing.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 20 24 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - One characterisation at half the supply misreads the cascode's devices.
     - On a trial SKY130 cascode M1 drew 1.96 mA at its drain voltage of 0.42 V against 2.79 mA from the table at 0.9 V, and the CS S21 came out 2.3 dB high.
     - serious
     - Each device is swept at the VDS and VSB that it sees in the core, and the table keeps VA row by row.
     - The agreement check, within 0.34 dB on every SG13G2 entry and every SKY130 entry but one listed miss.
   * - S2
     - SKY130 mismatch written with ``mult=1 m=N`` copies one finger's draw to all fingers.
     - The kit scales mismatch with the square root of ``w l mult``. At a trial SKY130 point the idd sigma at ff_hot_high was 0.189 mA with ``mult=1`` against 0.100 mA with ``mult=N``.
     - serious
     - Mismatch decks write ``mult`` equal to ``m``.
     - The bias sweep's mismatch run. Open: the mismatch benches of the core (``lewrfcells:mc`` and the idd_mc and ga_mc rows).
   * - S3
     - The slow, cold, low-supply crossing carries less current than the ss budget.
     - 0.65 of the tt current on SKY130 and 0.58 on SG13G2, against the 0.65 at which the point was chosen.
     - serious
     - GA and NF are judged there in the crossings run on the core.
     - Open: ``lewrfcells:crossings``.

Findings on the primitives
--------------------------

Finding P1 came from a review of the gallery after the first primitives, besides finding 14, and P2 and P3 came up while the remaining primitives were built.

.. list-table::
   :header-rows: 1
   :widths: 4 20 24 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The ring and tub rule let an open tub pass.
     - ``ring_dnw`` flattened with its deep n-well cut back to 1.0 to 1.3 um around the gates, so that the p-well met the substrate, passed in all three such cuts.
     - serious
     - The whole hole of the n-well ring around each gate must lie over deep n-well.
     - The cases ``dnw_cut_back``, ``dnw_inside_ring_edge`` and ``dnw_at_ring_edge`` in ``tests/rules/test_ring_tub.py``.
   * - P2
     - Whole MIM units overshoot a small decap by up to one unit.
     - Two 30 um units for the 2 pF CG come to 3.64 pF, 82% over, against the gallery's 10%.
     - serious
     - ``lew::decap`` takes the fewest 30 um units and cuts them back to the least grid side that reaches the value.
     - The decap rows of the gallery, within 0.6% of each value. Open: the core schematics still write CF and CG in whole units (``lewrfcells:primitive:block``).
   * - P3
     - A Magic test file that stopped on an unbalanced brace hid four of its tests.
     - ``block.test`` wrote a garbled sizing file with a literal open brace inside a test body, so Tcl read past the test's end, and the Magic test runner counted only the first test.
     - serious
     - The brace is written as an escape, and the Magic runner counts a test file that stops as a failed test, as the tclsh runners do.
     - ``tests/tcl/all.tcl`` and the five tests of ``block.test``.

Review before the core layout
-----------------------------

A reviewer of the changed plan read the core layout, the users' command lines, the resistor study and the fault analysis. Findings 19 and 20 came from a layout review of the gallery and are covered by the SKY130 core's layout. Findings 21 and 23 are covered by rows of the core's own. Findings 17, 18 and 22 were taken up with the core's closure after extraction. Findings 24 and 25 concern the command lines.

.. list-table::
   :header-rows: 1
   :widths: 4 20 24 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The SKY130 poly resistors simulate without thermal noise and without their temperature coefficient.
     - The kit writes the body of res_xhigh_po as a voltage-dependent element, which ngspice simulates without noise and without the tc1 of its model, about -2.5e-3/K. A 10 kohm res_xhigh_po shows the noise of its 136 ohm heads and the same value at -40 C and 85 C.
     - serious
     - A linear copy of the kit's res_xhigh_po restores both (``models/res_linear_sky130.spice``). The bias sweep of ``make sizing`` runs with it. R1, which sets the reference current, is a res_high_po, whose positive coefficient the kit model keeps, and R2 is 40 kohm. The signed-off rows keep the kit model.
     - ``make resnoise KIT=sky130``, run by ``.ci/run``, which fails when R2's restored noise costs 0.1 dB of NF or more at ss (0.056 dB), and its tests in ``tests/studies/test_resnoise.py``. With R1 a res_xhigh_po and R2 of 10 kohm, the restored copy moved the extracted core's NF by +0.19 to +0.33 dB and its current by -9.5% to +8.5%, R2 cost 0.20 dB at ss, and the bias sweep reached 5.13 mA at ff_hot_high with mismatch. Now NF moves by +0.06 to +0.13 dB, the current by under 0.2%, and the sweep reaches 4.60 mA. Tables in ``doc/benches.rst`` and ``doc/sizing.rst``.
   * - 19
     - The gallery's 1 um bars carry the core's current at the kit's current-density limit.
     - At 2.785 mA fed from one end, the stack's drain bar read 99.5% and the mirror's source bar 104% of 2.8 mA/um.
     - serious
     - Every conductor of the supply path is sized for the specification's 5 mA at the kit's DC limit, kept in the rule table with its source. The source and drain bars of ``lew::rfmos`` are 1.79 um wide, and the core's routes 2 um of metal3 or metal4.
     - ``tests/tcl/current.test`` (each width against the rule), the bar widths read from the saved layouts in ``rfmos.test`` and ``stack.test`` with a bar narrowed by one grid step failing. The mirror's source bar is 1.79 um wide as well, which also kept the 4:104 gallery mirror within its ratio row. Open: the kit states its limits at 90 C only and none for poly and li1 (``lewrfcells:current:kit_limits``).
   * - 20
     - The centred mirror cannot serve the core, and the decap's feed is lossy.
     - M1 lives in the stack with its source on ``src``, so M3 cannot share a centroid with it. The 20 pF array's 1 um metal4 bus gave 1.7 ohm of ESR against 3.4 ohm of reactance at 2.44 GHz.
     - minor
     - M3 stands beside the end of M1's row with M1's finger and one dummy finger between them. CF's top plate is fed along its whole width by a 3 um metal4 rail over its bus.
     - ``tests/tcl/block.test`` (M3's finger against M1's, the extracted finger count), the row ``idd_layout`` (the extracted current 1.8% under the schematic's at tt, within 3%), and the psrr rows of the extracted SKY130 core, 27.9 dB at 2.44 GHz at ff against 20 dB. ``studies/layout_figures.py`` reads 2.96 ohm of ESR for CF from the vload port to the vss port at 2.44 GHz, against 3.33 ohm of reactance. The full-width feed serves the upper row of units, but the lower rows hang on the decap's own column buses, 2.0 to 7.2 ohm from the port, and about 1.0 ohm lies in the vss path, so the ESR is larger than the 1.7 ohm of the gallery array that the finding names. The psrr row keeps 7.9 dB over its limit, and the column buses of ``lew::decap`` are not widened yet.
   * - 18
     - The specification's GA row cannot catch the halved CS fingers on SKY130.
     - The mirror halves M1's current with its width, so fT and the gain at resonance stay, and only Cgs halves, which detunes the input. With networks matched to the schematic, the halved core kept 13.7 / 11.6 / 15.9 dB at tt / ss / ff.
     - serious
     - The fault keeps an s11 entry beside the GA entry, and the datasheet's guaranteed GA is a row of the project's own, ``ga_datasheet`` at 15.0 dB, with an entry of the same patch against it.
     - The faults check of ``signoff/lna_core_sky130.toml``, and three recorded runs of ``make halved KIT=sky130`` (``studies/cs_fingers_halved.sh``) on the extracted cores, given below. With the bench networks matched to the whole extracted core, the GA row catches the halved core at ss only, 9.16 dB against 10 dB, and misses it at the cold crossing. The s11 row catches it at every corner (-0.95 to -0.61 dB), and so does ``ga_datasheet`` (9.16 to 13.82 dB against 15.0 dB).
   * - 21
     - The input match has no budget for the source path.
     - SG13G2 at ss with the bench networks fixed: S11 -11.5 / -10.4 / -9.87 dB with 0.5 / 1.5 / 2.0 ohm in series with the source.
     - serious
     - ``src`` is fed from the middle of M1's source strap through a via2 array, on a 4 um metal3 route with metal4 over most of it, and the source resistance that the layout adds is held under 1.0 ohm. The bench networks come from the extracted core at tt.
     - The row ``m1_rs``, 0.94 ohm at tt against 1.0 ohm, with the bench ``benches/m1.sp`` held to resistors added to the schematic in ``tests/benches/test_m1_bench.py``, and the s11 rows of the extracted SKY130 core, -13.8 dB at ss. On the first layout, with 4 um fingers and a 2 um route, the row read 1.19 ohm.
   * - 22
     - On SG13G2 the halved CS fingers escape the GA row with a little gate capacitance.
     - Halved, GA is 11.66 / 8.83 / 14.14 dB at tt / ss / ff, caught only at ss, and 60 fF more on the gate node gave 10.16 dB at ss.
     - serious
     - Both kits carry the s11 entry of this fault, and the ``ga_datasheet`` row comes with each core's layout.
     - ``signoff/lna_core_ihp.toml``, whose s11 entry catches the patch on the schematic at every corner (-1.50 to -0.82 dB), beside the GA entry (8.83 dB at ss). Open: the SG13G2 ``ga_datasheet`` row, which needs the extracted core (``lewrfcells:layout:lna_core_ihp``).
   * - 23
     - Coupling inside the stack sets S12 and eats the K budget.
     - 5 fF from ``rfin`` to the cascode node gave S12 -29.98 dB at ss on SG13G2, and 2 fF and 4 fF from ``rfin`` to ``rfout`` gave K min 1.17 and 1.004 at tt.
     - minor
     - The extracted coupling from ``rfin`` to ``rfout`` is held under 2 fF and the one to the cascode node is reported. The two ports leave the core on opposite sides.
     - The rows ``rfin_rfout_ff`` (0.005 fF) and ``rfin_node_ff`` (19.3 fF, reported), from ``benches/coupling.py`` and its tests in ``tests/benches/test_coupling.py``, and the stretch row s12, -34.1 dB at its worst corner (ff) on the extracted SKY130 core, with a least K of 2.19. Most of the 19.3 fF lies where M1's drain strips cross its own upper gate bus.
   * - 24
     - The mirror's ratio rules contradicted each other.
     - "Any A:B" against "equal halves" with ``-centroid 1``. 1:21 cannot be halved, and with 1:20 the reference's drain column touches the first output column of the right half and shorts ``dref``.
     - minor
     - ``lew::mirror`` takes any whole A:B. An odd B is refused with ``-centroid 1``, and an odd reference stands between two dummy fingers, the one beside its drain column having ``dref`` as its drain.
     - The finger orders of ``tests/tcl/mirror.test``, read from the layout and from the extracted nets for 1:20, 1:2, 3:4, 2:5, 3:6 and 2:2, the refusal of 1:21 and 2:5 with ``-centroid 1``, and the gallery cell ``mirror_1_20`` through LVS with its ratio row after extraction.
   * - 25
     - Tcl reads a leading zero as octal.
     - ``010`` passes ``string is double -strict`` and ``expr`` makes it 8, so ``-nf 010`` would draw 8 fingers and ``-c 010p`` give 8 pF. ``0x10`` reads as 16.
     - minor
     - Numbers are matched against a decimal form and their leading zeros dropped before ``expr`` sees them. The suffixes follow SPICE, with ``m`` milli and ``meg`` mega, and a trailing unit name is allowed.
     - ``tests/tcl/limits.test`` (``-nf 010`` draws and extracts 10 fingers, ``0x18``, ``0b11`` and ``0o17`` are refused), the suffix cases of ``decap.test`` (``010p`` gives 10 pF, ``4pF``) and of ``res.test`` (``1M`` refused with the hint to write ``1meg``).

The halved CS fingers on SKY130
-------------------------------

The three runs of finding 18 come from ``make halved KIT=sky130``, which applies ``tests/faults/sky130_cs_fingers_halved.patch`` to a copy of the committed tree, lays it out, extracts it and runs the sp and noise benches with ``signoff sim``, beside an unpatched copy. The core is the one with R1 a res_high_po and R2 of 40 kohm. In the second run each core takes networks matched to itself, at tt with ``benches/match.py`` and at ss with the same script's deck at the ss corner.

.. list-table:: Halved core against the whole core, extracted
   :header-rows: 1

   * - Run
     - Networks
     - Corner
     - GA, dB
     - S11, dB
     - NF, dB
     - Rows that the halved core fails
   * - 1
     - the bench networks
     - tt
     - 11.60 / 17.96
     - -0.73 / -19.47
     - 3.78 / 1.59
     - ga_datasheet, s11, nf
   * - 1
     - the bench networks
     - ss
     - 9.16 / 16.42
     - -0.61 / -13.78
     - 5.39 / 2.31
     - ga, ga_datasheet, s11, nf
   * - 1
     - the bench networks
     - ff
     - 13.82 / 18.95
     - -0.95 / -17.80
     - 2.44 / 1.05
     - ga_datasheet, s11
   * - 2
     - matched to each core at tt
     - tt
     - 19.38 / 17.96
     - -15.31 / -19.47
     - 1.49 / 1.59
     - none
   * - 2
     - matched to each core at ss
     - ss
     - 17.75 / 16.62
     - -14.66 / -18.66
     - 2.14 / 2.29
     - none
   * - 3
     - the bench networks
     - ss, 1.62 V, -40 C
     - 10.40 / 17.41
     - -0.65 / -15.62
     - 3.56 / 1.40
     - ga_datasheet, s11, nf

Each pair reads halved / whole. The networks matched to the halved core at tt are lin 11.04 nH, cin 0.186 pF, ld 8.70 nH and cout 0.388 pF, against 5.72 nH, 0.359 pF, 8.21 nH and 0.421 pF for the whole core. With its own networks the halved core gains more than the whole core, so no fixed limit on GA can tell the two apart once a user matches again. With the bench networks, which stay the same for every fault, the halved core is detuned. The GA row then catches it only at ss, by 0.84 dB, and misses it at the slow, cold, low-supply crossing by 0.40 dB, while s11 and ``ga_datasheet`` catch it everywhere. ``lna_core_sky130:faults:cs_fingers_halved`` is caught in sign-off, so it has no pending row, and its catch rests on the ss corner alone.

Findings from the closure
-------------------------

Closing the SKY130 rows after extraction showed one case that the plan did not foresee.

.. list-table::
   :header-rows: 1
   :widths: 4 20 24 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The nf_xcheck row on SKY130 measures ngspice's noise methods more than the design.
     - ``.sp`` reads 0.07 to 0.12 dB under ``.noise`` on the SKY130 core, which leaves the extracted core 0.009 dB of margin at ff and the schematic over the 0.1 dB row at tt and ff. On one stage of a generic BSIM4 device the two methods agree within 0.055 dB with the plain thermal noise model (``tnoimod=0``), and differ by 1.45 dB with the holistic model (``tnoimod=1``) of the SKY130 nfet_01v8. The SG13G2 PSP model shows no difference.
     - minor
     - None in the design. The nf row takes ``.noise``, the higher figure, and the row's thin margin is named in the closing figures.
     - ``studies/noise_methods.sp``, and the nf_xcheck rows of both kits.

