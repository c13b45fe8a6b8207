The sizing method
=================

The LNA core is sized with the method of *A Novel Design and Optimization Approach for Low Noise Amplifiers (LNA) Based on MOST Scattering Parameters and the gm/ID Ratio*. The method describes each transistor by its gm/ID and its size, builds the Y matrix of the common-source (CS) and common-gate (CG) stages from the small-signal model, turns it into S parameters, and cascades the two stages into the cascode. The available gain, the noise figure and Stern's K then follow for every pair of gm/ID values.

This page covers the first half of the method: the characterisation of each kit's transistor, the ACM constants fitted from it, and the Tcl library that forms the matrices and figures. The maps over (gm/ID)CS x (gm/ID)CG, the chosen point of each kit and its agreement with ngspice are in ``doc/sizing.rst``.

Running it
----------

You run the method for one kit with ``make sizing KIT=sky130`` or ``make sizing KIT=ihp``. Each step prints its progress, and the target stops at the first step that fails. The steps below are the first part of the target, and ``doc/sizing.rst`` lists the rest.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Step
     - Command
     - Output
   * - gm/ID sweep and kit figures
     - ``sizing/run_sweep.sh KIT build/sizing/KIT``
     - ``sweep.txt``, ``kit.txt`` and ``sweep.log`` under ``build/sizing/KIT/``
   * - fit of the ACM constants
     - ``tclsh sizing/process.tcl KIT SWEEP OUTPUT``
     - ``sizing/KIT/process.tcl``, committed
   * - comparison with the kit
     - ``tclsh sizing/compare.tcl KIT PROCESS KIT_FIGURES``
     - one line for each constant, then PASS or FAIL
   * - stage Touchstone files
     - ``sizing/run_stages.sh KIT build/sizing/KIT/stages``
     - ``cs.s2p`` and ``cg.s2p``
   * - cascade cross-check
     - ``python3 sizing/cascade_xcheck.py CS CG``
     - the error of each entry, then PASS or FAIL

The fit writes the committed file ``sizing/<kit>/process.tcl`` in place, and CI fails when the regenerated file differs from the committed one. A change in the kit, the sweep or the fit therefore shows up as a change in git that you commit on purpose.

The sweeps
----------

``sizing/sweep_sky130.sp`` and ``sizing/sweep_ihp.sp`` load the kit once and place one device of each size on a common gate and drain. A ``.control`` loop steps VGS in 25 mV steps and runs an operating point at each step, and a second loop over the sizes writes one row for each device. The sizes run from 8 to 48 fingers in steps of 8, at the finger form of the drawn rfmos.

.. list-table::
   :header-rows: 1

   * - Kit
     - Device
     - Finger
     - Fingers written as
     - VGS
     - VDS
   * - SKY130
     - nfet_01v8
     - 2 um x 0.15 um
     - ``m`` equal to the finger count, each finger with 0.29 um of diffusion on each side
     - 0.2 to 1.8 V
     - 0.9 V
   * - SG13G2
     - sg13_lv_nmos
     - 4 um x 0.13 um
     - ``ng`` equal to the finger count, ``w`` the total width
     - 0.1 to 1.2 V
     - 0.6 V

This reference sweep holds VDS at half the supply with the source and bulk at ground, at tt and 27 C. ``sizing/run_sweep.sh KIT OUTDIR CORNER TEMPERATURE VDS VSB`` runs the same deck at another corner, temperature and bias, which the device sweeps of ``doc/sizing.rst`` use. The decks hold no random element, and each sets ``num_threads=1``.

The table ``sweep.txt`` has one header line of column names and one row for each size and VGS step, in SI units. The capacitances are positive, with the intrinsic, overlap and junction parts in separate columns.

.. list-table::
   :header-rows: 1

   * - Columns
     - Meaning
   * - ``fingers vgs vds``
     - size and bias
   * - ``id gm gds gmb``
     - drain current and the three conductances
   * - ``cgg cgs cgd cgb``
     - intrinsic gate capacitances
   * - ``cgs_ov cgd_ov``
     - gate overlap capacitances
   * - ``cjd cjs``
     - drain and source junction capacitances
   * - ``width length ad``
     - total width, length and total drain area of the simulated device
   * - ``vsb``
     - source-bulk voltage

The deck then runs a few single operating points and writes ``kit.txt``, the kit figures that the fitted constants are compared with.

The SG13G2 deck needs the kit's OSDI models. ``sizing/run_sweep.sh`` copies the kit's ``.spiceinit`` into the run folder and sets ``PDK=ihp-sg13g2`` for the run, because this machine sets ``PDK=sky130A`` and that ``.spiceinit`` finds its OSDI files through ``$PDK``. The deck lists the simulated device, and ``tests/sizing/sweep.test`` holds that the listing names the PSP model even when ``PDK=sky130A`` is set around the run.

The ACM constants
-----------------

``sizing/process.tcl`` fits seven constants from the rows whose gm/ID lies between 5 and 20 /V, the range that the maps span.

.. list-table::
   :header-rows: 1
   :widths: 15 50 35

   * - Constant
     - Fit
     - Kit figure
   * - Cov
     - median of (Cgd + Cgd,ov) / W, since the intrinsic Cgd is near zero in saturation
     - SKY130: ``cgdo`` of the model card. SG13G2: the operating-point overlap capacitance over W at gm/ID near 10 /V
   * - Cox
     - least squares of Cgs + Cgs,ov - W Cov against 2/3 W L (1 - A/2 - A^2/2), the form of the method's Table 1
     - Cgg / (W L) in strong inversion at VDS = 0 (VGS at the supply)
   * - LDiff
     - slope of the drain area against the total width
     - SKY130: 0.29 um, the diffusion that the kit's nfet_01v8 symbol gives a finger. SG13G2: half of ``z2`` (0.38 um) of the kit's sg13_lv_nmos subcircuit
   * - Cj'
     - slope of the drain junction capacitance against the drain area
     - the junction capacitance over the drain area of the 24-finger device with its gate off
   * - n
     - median of 1 + gmb/gm
     - 1 + gmb/gm of the 24-finger device at gm/ID near 10 /V
   * - (gm/ID)max
     - the ACM curve gm/ID = (gm/ID)max 2 / (1 + sqrt(1 + i/Isq)) on the 24-finger device, with i the current per square
     - gm/ID at VGS = 0.2 V
   * - VA
     - median of ID / gds
     - SKY130: ID / gds at gm/ID near 10 /V. SG13G2: the Early voltage that PSP reports there

The file also keeps the 24-finger device's curve of gm/ID, current per square and Early voltage against VGS. The library looks up a device's current, VGS and VA there, so that the semi-empirical part of the method comes from the kit's own model. The median VA above stands in only for a table without that column.

The tables below come from ``make sizing KIT=sky130`` and ``make sizing KIT=ihp`` on this revision. The tolerances sit in ``sizing/compare.tcl``.

.. list-table:: SKY130
   :header-rows: 1

   * - Constant
     - Fit
     - Kit figure
     - Deviation
     - Tolerance
   * - Cox
     - 7.694 fF/um2
     - 6.818 fF/um2
     - +12.8%
     - 20%
   * - Cov
     - 0.2457 fF/um
     - 0.2449 fF/um
     - +0.3%
     - 5%
   * - Cj'
     - 1.594 fF/um2
     - 1.593 fF/um2
     - +0.1%
     - 3%
   * - LDiff
     - 0.29 um
     - 0.29 um
     - 0
     - 1%
   * - n
     - 1.170
     - 1.170
     - 0
     - 5%
   * - (gm/ID)max
     - 24.53 /V
     - 25.19 /V
     - -2.6%
     - 3%
   * - VA
     - 1.77 V
     - 1.85 V
     - -4.3%
     - 15%

.. list-table:: SG13G2
   :header-rows: 1

   * - Constant
     - Fit
     - Kit figure
     - Deviation
     - Tolerance
   * - Cox
     - 5.501 fF/um2
     - 5.429 fF/um2
     - +1.3%
     - 20%
   * - Cov
     - 0.4204 fF/um
     - 0.4139 fF/um
     - +1.6%
     - 5%
   * - Cj'
     - 0.9618 fF/um2
     - 0.9618 fF/um2
     - 0
     - 3%
   * - LDiff
     - 0.19 um
     - 0.19 um
     - 0
     - 1%
   * - n
     - 1.118
     - 1.118
     - 0
     - 5%
   * - (gm/ID)max
     - 27.69 /V
     - 27.84 /V
     - -0.6%
     - 3%
   * - VA
     - 1.98 V
     - 1.89 V
     - +4.8%
     - 15%

The tolerances follow from what each pair measures. Cov moves a few percent with bias. Cj' and LDiff compare the same junction and geometry read two ways, so only the end fingers and the gate bias differ. n and VA are single values over a range in which VA rises about threefold (0.9 V at 20 /V to 2.9 V at 5 /V on SG13G2), and the kit figure sits in the middle of that range. (gm/ID)max compares the fitted plateau with the lowest-bias point. Cox has the widest tolerance, because its fit sees saturation through the method's Table 1 while the kit figure sees the whole channel in strong inversion. On SKY130 at 0.15 um the Table 1 form under-reads Cgs at high gm/ID, so the least-squares fit lifts Cox by about an eighth.

``sizing/process.tcl`` also prints how far the fitted Cgs strays from the simulated one over the design rows. It reads -24% to +7% on SKY130 and -8% to +13% on SG13G2. The SKY130 figure is the largest known error of the method's device model. The agreement check in ``doc/sizing.rst`` shows what the device model costs in S parameters.

Using the library
-----------------

``sizing/method.tcl`` is plain Tcl for ``tclsh`` with tcllib, in the namespace ``method``. A complex number is a list ``{re im}``, and a 2 x 2 matrix is a flat list of four complex numbers ``{m11 m12 m21 m22}``. All quantities are in SI units.

.. code-block:: tcl

   source sizing/method.tcl
   set process [method::load_process sizing/sky130/process.tcl]

   # M1 and M2 at 24 fingers of 2 um x 0.15 um
   set m1 [method::device $process 12.0 2e-6 0.15e-6 24]
   set m2 [method::device $process 14.0 2e-6 0.15e-6 24]

   # stage and cascode S matrices at 2.44 GHz
   set cs [method::y_to_s [method::cs_y $m1 2.44e9 -l1 1e-9]]
   set cg [method::y_to_s [method::cg_y $m2 2.44e9]]
   set cascode [method::cascade $cs $cg]

   # figures
   set gain [method::available_gain $cascode]
   set k [method::stern_k $cascode]
   set factor [method::friis [method::cs_noise_factor $m1 2.44e9 -l1 1e-9] \
       [method::available_gain $cs] [method::cg_noise_factor $m2 2.44e9]]

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Procedure
     - Returns
   * - ``load_process FILE``
     - the constants of a kit as a dict, or an error naming the missing or bad key
   * - ``device PROCESS GM_ID W L NF``
     - the small-signal device at that gm/ID, with finger width W, length L and NF fingers
   * - ``cs_y DEVICE F ?-c1 C? ?-l1 L? ?-rg R?``
     - the Y matrix of the CS stage, gate to drain, with C1 across gate and source, L1 from source to ground and a series gate resistance
   * - ``cg_y DEVICE F ?-rg R?``
     - the Y matrix of the CG stage, source to drain, gate grounded through R
   * - ``y_to_s Y``, ``s_to_y S``
     - the conversion for 50 ohm ports
   * - ``cascade A B``
     - the S matrix of A followed by B
   * - ``available_gain S``, ``stern_k S``, ``delta S``
     - GA for a 50 ohm source, K, and abs(Delta)
   * - ``cs_noise_factor``, ``cg_noise_factor``
     - the noise factor of a stage fed from 50 ohm at 290 K
   * - ``friis F1 G1 F2``, ``nf_db F``
     - the cascade noise factor of the method's equation 23, and the noise figure in dB
   * - ``gm_id_at PROCESS ID W L NF``
     - the gm/ID at which a device carries a current
   * - ``square_current_at PROCESS VGS``
     - the current per square at a gate-source voltage
   * - ``shunt_s Y``
     - the S matrix of an admittance from the line to ground, such as the core's RD
   * - ``conjugate_match S``
     - the source and load impedances of the simultaneous conjugate match, which exist only where K > 1
   * - ``read_table FILE COLUMNS``
     - the rows of a sweep table, or an error naming the file and line

Every procedure checks its arguments and stops with a message that names the value, so that a wrong unit or a missing key does not pass silently.

Differences from the printed equations
--------------------------------------

The library derives each matrix from the small-signal circuit of the method's Figure 4 and uses the derivation where it differs from the print.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Section
     - Printed
     - Used
   * - 2, Table 2
     - the last three rows are labelled as intrinsic capacitances
     - the overlap Cgs,ov = W Cov and the junctions Cjd = Cjs = W LDiff Cj'
   * - 2, Table 3
     - gmb = (1 + n) gm and gds = VA / ID
     - gmb = (n - 1) gm and gds = ID / VA, with VA read from the table at the device's gm/ID
   * - 3, equations 9 and 10
     - + s Cgd,ov in Y12 and Y21
     - - s Cgd,ov, since the overlap couples gate and drain as a plain capacitor
   * - 3, equation 11
     - s (Cgbi + Cgd,ov) in Y22
     - s (Cjd + Cgd,ov), the capacitances at the drain
   * - 3, equation 12
     - Y_SB = s (Cjd + Cgd,ov) + 1/(s L1)
     - Y_SB = s (Cbsi + Cjs) + 1/(s L1), the admittances from the source to ground
   * - 3.3, equation 20
     - S22 of the cascode starts with S22 of the CS stage
     - S22 = S22,CG + S12,CG S21,CG S22,CS / (1 - S11,CG S22,CS), which starts with the second stage

The method states the CG matrix only as "ascertained in the same way". The library's CG stage has the source as port 1 and the drain as port 2. With the gate grounded, Y11 = gm + gmb + gds + s (Cgs + Cbsi + Cjs), Y12 = -gds, Y21 = -(gm + gmb + gds) and Y22 = gds + s (Cgd,ov + Cjd). A gate resistance makes the gate an internal node, which the library removes by Kron reduction.

The method gives no noise model of its own. The library takes the channel noise as 4 k T gamma n gm, with gamma = (1/2 + qs/3) / (1 + qs/2) from the inversion level qs = 2 ((gm/ID)max / (gm/ID) - 1). This is the long-channel ACM form in saturation, 1/2 in weak inversion and 2/3 in strong inversion. The gate resistance adds its thermal noise. Each stage's noise factor is worked out on its nodal circuit with a 50 ohm source at 290 K and the output shorted.

Two slope factors appear. gmb uses n from the body effect, 1 + gmb/gm, which is what the corrected Table 3 asks for. The inversion level and the method's Table 1 use (gm/ID)max, whose product with kT/q is the weak-inversion slope. The two differ on both kits (n = 1.17 against 1/((gm/ID)max kT/q) = 1.58 on SKY130), because the subthreshold slope of the models holds more than the depletion charge.

The method combines the stages with Friis' formula from each stage's noise factor at 50 ohm, and the library does the same. The CG stage of the cascode is fed from the output of the CS stage, not from 50 ohm, so this is an approximation of the method itself. The agreement check of ``doc/sizing.rst`` compares S parameters only, so it does not bound this approximation. The noise benches of the schematic will.

The cascade cross-check
-----------------------

``sizing/cascade_xcheck.py`` checks the library's cascade against scikit-rf. ``sizing/stages_sky130.sp`` and ``sizing/stages_ihp.sp`` first run the DC operating point of a trial cascode at about 3 mA. They then simulate the CS and CG stages as two separate circuits in one ngspice ``.sp`` run, each with ideal bias tees whose sources copy the node voltages of that operating point, and write ``cs.s2p`` and ``cg.s2p``. The check cascades the two files with scikit-rf and with ``sizing/cascade.tcl``, which calls ``method::cascade``, and compares every entry at 2.44 GHz. The limits are 0.01 dB in magnitude and 0.1 degree in phase.

.. list-table::
   :header-rows: 1

   * - Kit
     - M1 VGS
     - Cascode node
     - Current
     - Largest error
   * - SKY130
     - 0.878 V
     - 0.501 V
     - 3.008 mA
     - 3e-11 dB, 4e-11 degree
   * - SG13G2
     - 0.645 V
     - 0.306 V
     - 2.990 mA
     - 2e-11 dB, 3e-11 degree

The figures come from ``make sizing`` on both kits on this revision. The trial cascode is a fixture for this check, not the design point. Copies of its four Touchstone files sit in ``tests/cases/sizing/``, and the pytest cases in ``tests/sizing/`` run the check on them.
