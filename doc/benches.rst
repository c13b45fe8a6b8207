The LNA core and its benches
============================

This guide covers the schematic of the LNA core, the four benches that measure every binding row of the specification, the matching networks that the benches put around the core, and the checks of the figures that signoff does not simulate again. Both kits have a schematic, and the same benches serve both. The SKY130 core is described first, and the SG13G2 core follows in its own section. Unless a section says otherwise, each SKY130 bench figure comes from ``signoff sim signoff/lna_core_sky130.toml BENCH --schematic --corner C --samples 0`` on this revision, with BENCH one of the four benches and C one of tt, ss and ff. The SKY130 mismatch rows come from runs of the op and sp benches at tt with their 30 samples. The figures of the extracted SKY130 core come from ``signoff run signoff/lna_core_sky130.toml``. The SG13G2 figures come from ``signoff run signoff/lna_core_ihp.toml``, which runs the benches on the schematic because that core has no layout yet.

The core schematic
------------------

``xschem/lna_core_sky130.sch`` is typed out by ``xschem/make_core.tcl`` from the chosen point in ``sizing/lna_sky130.tcl``. You do not edit it. You change the sizing file, run ``make core-schematic KIT=sky130`` and commit both. ``make netlist KIT=sky130`` then writes ``build/sky130/netlist/lna_core.spice`` with the subcircuit ``lna_core``. The ports are the same on both kits.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - rfin
     - gate of M1, biased inside through R2
   * - src
     - source of M1, where the bench degeneration inductor returns
   * - rfout
     - drain of M2
   * - vload
     - filtered internal rail, where the bench load inductor returns
   * - vdd
     - supply, 1.8 V on SKY130 and 1.2 V on SG13G2
   * - vss
     - ground and body

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device
     - Size
     - Between
   * - M1
     - nfet_01v8
     - 104 fingers of 2 um x 0.15 um
     - drain at the cascode node, gate rfin, source src
   * - M2
     - nfet_01v8
     - 40 fingers of 2 um x 0.15 um
     - drain rfout, gate on the divider, source at the cascode node
   * - M3
     - nfet_01v8
     - 4 fingers of 2 um x 0.15 um, diode
     - reference node to vss
   * - M4
     - nfet_01v8
     - 1 finger of 2 um x 0.15 um, dummy
     - every terminal on vss
   * - R1
     - res_high_po, 0.69 um
     - 9.31 um, 4.91 kohm
     - vload to the reference node
   * - R2
     - res_xhigh_po, 0.35 um
     - 5.45 um, 40.0 kohm
     - reference node to rfin
   * - RB1, RB2
     - res_xhigh_po, 1.41 um
     - 1.805 um and 23.415 um, 2.71 kohm and 34.6 kohm
     - divider from vload to vss, M2 gate at the middle
   * - CG
     - cap_mim_m3_1
     - 2 units of 22.215 um x 22.215 um, 2.00 pF
     - M2 gate to vss
   * - RF
     - res_high_po, 5.73 um
     - 0.515 um, 101.9 ohm
     - vdd to vload
   * - CF
     - cap_mim_m3_1
     - 12 units of 28.72 um x 28.72 um, 20.0 pF
     - vload to vss
   * - RD
     - res_xhigh_po, 5.73 um
     - 1.61 um, 600 ohm
     - rfout to vload

Each transistor is written at its finger width with ``mult`` and ``m`` equal to the finger count, so that every finger draws its own mismatch. The point needs no C1.

CF and CG are written as ``lew::decap`` draws them. The sizing file asks for each value in farads, and ``lew::decap`` takes the fewest 30 um units that reach it, then cuts their side back to the least grid step that still reaches it. The generator asks ``lew::decap`` for that plan, so the schematic and the layout hold the same units. M4 is the dummy finger that the layout places between M1 and M3. It carries no current, but it is one more device in the mismatch draw, so each mismatch sample differs from that of a netlist without it.

RF is a res_high_po, whose kit model holds its contacted heads, so the schematic simulates the 101.9 ohm that the layout extracts. R1 is a res_high_po as well, because its temperature coefficient holds in the kit model and works against M3's VGS, which falls with heat. R2 is 40 kohm so that its noise, which the kit model of res_xhigh_po leaves out, costs under 0.1 dB of NF (see the resistor study below). ``doc/sizing.rst`` gives both choices with the runs behind them.

A test of ``make test`` holds every size of the netlist equal to the sizing file, the decap plan and the layout's dummy, and the committed schematic equal to a fresh run of its generator.

RD damps the load for stability. The sizing method chose 600 ohm, and the benches give a least K of 2.08 at tt, 2.44 at ss and 1.95 at ff from 0.1 to 10 GHz on the schematic, and 2.63, 3.24 and 2.19 on the extracted core, above the 1.1 of the plan's budget at every corner. With R2 of 10 kohm the extracted core read 3.01, 3.71 and 2.63, since R2 then loaded the input more. No other value of RD was tried.

The benches
-----------

The benches are plain ngspice decks in ``benches/``. Each instantiates ``lna_core``, feeds it from ``{vdd}`` through one supply source, and prints its figures as ``name = number``. Every bench also prints ``vg1_v``, the M1 gate voltage.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Analysis
     - Figures
   * - op
     - ``benches/op.sp``
     - ``op``
     - ``idd_ma``, ``vg1_v``
   * - sp
     - ``benches/sp.sp``
     - ``sp`` at 2.44 GHz and from 0.1 to 10 GHz, 50 ohm ports
     - ``ga_db``, ``s11_db``, ``s12_db``, ``s21_db``, ``s22_db``, ``k_min``, ``delta_max``, ``vg1_v``
   * - noise
     - ``benches/noise.sp``
     - ``noise`` and ``sp ... 1`` at 2.44 GHz
     - ``nf_db``, ``nf_sp_db``, ``nf_diff_db``, ``vg1_v``
   * - psrr
     - ``benches/psrr.sp``
     - ``ac`` at 100 MHz and 2.44 GHz with 1 V of ripple
     - ``rej_100m_db``, ``rej_2g44_db``, ``vg1_v``

``ga_db`` is 10 log10 of abs(S21)^2 / (1 - abs(S22)^2) at 2.44 GHz. The sp bench writes K as ((1 - abs(S11)^2)(1 - abs(S22)^2) + abs(S12 S21)^2 - 2 Re(S11 S22 conj(S12 S21))) / (2 abs(S12 S21)), which is the textbook form with its terms gathered. The input network puts a transmission zero near 330 MHz, and there the textbook form lost its digits in ngspice and read 0 at one point of the sweep.

In the psrr bench the ripple source sits between the supply source and the ``vdd`` pin with no impedance, because the digital logic shares the rail. Both ports are terminated in 50 ohm, and each rejection is 20 log10 of the ripple over the voltage across the output load.

Matching networks
-----------------

Every bench puts the same ideal networks around the core. They live only in the benches, and they are the same at every corner and mismatch sample.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Element
     - SKY130 value
     - SG13G2 value
   * - ``cin``
     - series capacitor from the input port to rfin
     - 0.359 pF
     - 0.453 pF
   * - ``lin``
     - shunt inductor at rfin
     - 5.72 nH
     - 4.70 nH
   * - ``cblock``
     - ideal DC block from ``lin`` to ground, 100 times ``cin``
     - 35.9 pF
     - 45.3 pF
   * - ``ls``
     - degeneration inductor from src to ground
     - 0.5 nH
     - 0.5 nH
   * - ``ld``
     - load inductor from rfout to vload
     - 8.21 nH
     - 7.51 nH
   * - ``cout``
     - series capacitor from rfout to the output port
     - 0.421 pF
     - 0.456 pF

``benches/match.py`` writes these values into ``benches/match_sky130.spice`` and ``benches/match_ihp.spice``, which each kit's configuration includes in every run. You regenerate one with ``make matching KIT=sky130`` or ``make matching KIT=ihp`` whenever that core changes. A core that is laid out is matched on its extracted netlist, as you would match the real core. For SKY130 the target therefore runs ``signoff extract signoff/lna_core_sky130.toml`` first and matches ``build/sky130/extracted/lna_core.spice``. SG13G2 has no layout yet, so its networks come from its schematic netlist. The script simulates the core at tt with ``ls`` in place, a 1 mH choke from rfout to vload and 1 F blocks at both ports, reads its S-parameters at 2.44 GHz, and designs each L-section for the port it faces, with the other port's network in place. It repeats the two designs until they settle. It stops when a conductance cannot be matched by a shunt inductor and a series capacitor, or when ``cout`` comes out over 1.5 pF. ``ls`` comes from the bench entry of the sizing file.

The sizing method's own conjugate match is given for comparison only, and the benches do not use it. It is 43.7 + j196.3 ohm at the source and 322.4 + j237.2 ohm at the load in ``sizing/lna_sky130.tcl``, and 30.6 + j116.6 ohm and 225.7 + j237.7 ohm in ``sizing/lna_ihp.tcl``.

Noise figure
------------

The noise bench holds two copies of the core with the same networks. The first copy is driven for ``.noise`` from a source whose 50 ohm resistor is noiseless (``noisy=0``), and its 50 ohm load is noiseless too. Its noise factor is F = 1 + inoise^2 / (4 k 290 K 50 ohm), so ``nf_db`` is referred to a source at 290 K at every corner. A resistor's own ``temp=`` cannot place the source at 290 K, because ngspice adds 27 K to it.

The second copy sits between two ports for ``sp`` with noise. ngspice refers that noise figure to the simulation temperature T, which a B source reads with ``temper``. The bench converts it with F290 = 1 + (FT - 1) T / 290 into ``nf_sp_db``, and ``nf_diff_db`` is the difference between the two figures.

Gate bias rows
--------------

The rows ``gate_bias_sp``, ``gate_bias_noise`` and ``gate_bias_psrr`` are the project's own. They hold the M1 gate of each bench between 0.76 V and 0.88 V. The op bench puts the gate at 0.801 V to 0.828 V at the three corners on the schematic, and the other benches read 0.802 V to 0.832 V on the extracted core, so the band leaves 41 mV to 52 mV on each side of either span. A DC path of about 130 kohm from the gate to ground, added to the psrr bench at ss, moves the gate out of the band, and an input network that shorts the gate bias reads 0 V.

Results
-------

Sign-off judges the extracted core, and the bench networks are matched to it. The extracted figures come from ``signoff run signoff/lna_core_sky130.toml`` on the core with R1 a res_high_po and R2 of 40 kohm, which ends SIGNOFF PASS, and the schematic's from ``signoff sim`` of each bench with ``--schematic`` on the same revision. The mismatch rows run 30 samples with fixed seeds at tt. The first table gives each binding row's margin at its worst corner or sample, and the tables after it give every corner.

.. list-table:: Margins at the worst corner or sample
   :header-rows: 1

   * - Row
     - Limit
     - Extracted, worst
     - Margin
     - Schematic, worst
     - Margin
   * - ga
     - at least 10 dB
     - 16.42 dB at ss
     - 6.42 dB
     - 16.50 dB at ss
     - 6.50 dB
   * - nf
     - at most 3.5 dB
     - 2.310 dB at ss
     - 1.19 dB
     - 2.155 dB at ss
     - 1.35 dB
   * - nf_xcheck
     - at most 0.1 dB
     - 0.091 dB at ff
     - 0.009 dB
     - 0.116 dB at ff
     - missed by 0.016 dB
   * - s11 at 2.44 GHz
     - at most -10 dB
     - -13.78 dB at ss
     - 3.78 dB
     - -3.70 dB at ss
     - missed by 6.30 dB
   * - k
     - above 1
     - 2.19 at ff
     - 1.19
     - 1.95 at ff
     - 0.95
   * - delta
     - below 1
     - 0.99977 at ss
     - 0.00023
     - 0.99978 at ss
     - 0.00022
   * - idd
     - at most 5 mA
     - 4.095 mA at ff
     - 0.91 mA
     - 4.191 mA at ff
     - 0.81 mA
   * - psrr_100m
     - at least 20 dB
     - 41.19 dB at ff
     - 21.19 dB
     - 40.80 dB at ff
     - 20.80 dB
   * - psrr_2g44
     - at least 20 dB
     - 27.93 dB at ff
     - 7.93 dB
     - 31.67 dB at ff
     - 11.67 dB
   * - idd_mc
     - at most 5 mA
     - 3.278 mA, sample 24
     - 1.72 mA
     - 3.235 mA, sample 1
     - 1.77 mA
   * - ga_mc
     - at least 10 dB
     - 17.75 dB, sample 15
     - 7.75 dB
     - 18.26 dB
     - 8.26 dB

The noise cross-check keeps the least margin after extraction, 0.009 dB at ff. It measures the agreement of ngspice's two noise methods, not the design. ``studies/noise_methods.sp`` runs both on one stage of a generic BSIM4 device. With the plain thermal noise model (``tnoimod=0``) the two agree within 0.055 dB, and with the holistic model (``tnoimod=1``) that the SKY130 nfet_01v8 uses, ``.sp`` reads 1.45 dB under ``.noise`` (4.82 dB against 6.27 dB). On the core the methods differ by 0.07 to 0.12 dB, with ``.sp`` always the lower. On the SG13G2 schematic, whose PSP model the kit loads through OSDI, they agree within 1e-6 dB. The nf row takes ``.noise``, the higher of the two.

The delta row has the next least margin. Below about 1 GHz the series capacitors of both networks reflect almost all power, so abs(S11) and abs(S22) both approach 1, and abs(S11 S22 - S12 S21) approaches 1 from below at 100 MHz. The core's losses keep it under 1.

.. list-table:: Extracted core
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - ga
     - at least 10 dB
     - 17.96
     - 16.42
     - 18.95
   * - nf
     - at most 3.5 dB
     - 1.588
     - 2.310
     - 1.055
   * - nf_xcheck
     - at most 0.1 dB
     - 0.081
     - 0.073
     - 0.091
   * - s11 at 2.44 GHz
     - at most -10 dB
     - -19.47
     - -13.78
     - -17.80
   * - k
     - above 1
     - 2.63
     - 3.24
     - 2.19
   * - delta
     - below 1
     - 0.99972
     - 0.99977
     - 0.99967
   * - idd
     - at most 5 mA
     - 2.929
     - 2.092
     - 4.095
   * - psrr_100m
     - at least 20 dB
     - 42.47
     - 43.91
     - 41.19
   * - psrr_2g44
     - at least 20 dB
     - 29.78
     - 31.85
     - 27.93
   * - s12 (stretch)
     - at most -30 dB
     - -34.26
     - -34.74
     - -34.10

.. list-table:: Schematic
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - ga
     - at least 10 dB
     - 18.57
     - 16.50
     - 19.99
   * - nf
     - at most 3.5 dB
     - 1.231
     - 2.155
     - 0.625
   * - nf_xcheck
     - at most 0.1 dB
     - 0.103
     - 0.089
     - 0.116
   * - s11 at 2.44 GHz
     - at most -10 dB
     - -4.96
     - -3.70
     - -6.56
   * - k
     - above 1
     - 2.08
     - 2.44
     - 1.95
   * - delta
     - below 1
     - 0.99972
     - 0.99978
     - 0.99968
   * - idd
     - at most 5 mA
     - 2.983
     - 2.124
     - 4.191
   * - psrr_100m
     - at least 20 dB
     - 42.05
     - 43.49
     - 40.80
   * - psrr_2g44
     - at least 20 dB
     - 33.44
     - 35.21
     - 31.67
   * - s12 (stretch)
     - at most -30 dB
     - -38.21
     - -39.60
     - -37.31

.. list-table:: Mismatch, 30 samples at tt
   :header-rows: 1

   * - Row
     - Limit
     - Extracted, least to greatest
     - Schematic, least to greatest
   * - idd_mc
     - at most 5 mA
     - 2.749 to 3.278 mA
     - 2.746 to 3.235 mA
   * - ga_mc
     - at least 10 dB
     - 17.75 to 18.30 dB
     - 18.26 to 18.82 dB

On the schematic, S11 misses the -10 dB row at every corner, by up to 6.3 dB at ss, because the input network is matched to the extracted core, whose wiring and coupling the schematic lacks. The noise cross-check misses at tt and ff by up to 0.016 dB. Sign-off judges only the extracted core, which meets both rows.

Two layout figures that the psrr rows rest on come from ``python3 studies/layout_figures.py build/sky130/extracted/lna_core.spice``. CF's network of wiring and MIM units reads 2.96 ohm of ESR from the vload port to the vss port at 2.44 GHz, against 3.33 ohm of reactance (19.6 pF). An ngspice AC run of the same network gives the same figures. About 1.0 ohm lies between CF's bottom plates and the vss port, and each unit's top plate lies 2.0 to 7.2 ohm from the vload port, the lower rows being reached through the decap's own column buses. The rfout net carries 56.8 fF of extracted capacitance to other nets, under the 100 fF with which the plan's budget for the 2.44 GHz rejection was worked out. The rejection at 2.44 GHz keeps 7.9 dB over its row at ff, so neither figure was mended, but a wider column bus in ``lew::decap`` would lower the ESR.

The gains lie far above the 10 dB row because the bench matches both ports, while the sizing method's targets of 12.5 dB at tt and 10 dB at ss were set between plain 50 ohm ports.

Noise budget
------------

``make noisebudget KIT=sky130`` splits the output noise of the noise bench at 2.44 GHz into its contributors, from ngspice's noise summary of each generator (``.noise`` with one point per summary). It runs at tt and ss on the schematic and on the extracted core, with the kit models as signed off, and once more at ss with the linear copy of res_xhigh_po described in the next section. The bench's source and load are noiseless, so the shares are of the noise that the core adds, and they must add up to the total within 0.5%. The script groups each transistor by its gate net, each kit resistor by the nets it joins, and every resistor of the extraction as wiring.

.. list-table:: Share of the output noise power, %
   :header-rows: 1

   * - Contributor
     - tt, schematic
     - tt, extracted
     - ss, schematic
     - ss, extracted
     - ss, extracted, restored
   * - M1
     - 86.99
     - 34.84
     - 85.19
     - 42.13
     - 39.57
   * - M2
     - 12.49
     - 16.77
     - 14.38
     - 20.85
     - 19.56
   * - M3
     - 0.10
     - 0.13
     - 0.07
     - 0.12
     - 0.13
   * - R2
     - 0.03
     - 0.02
     - 0.01
     - 0.01
     - 2.83
   * - RD
     - 0.37
     - 0.26
     - 0.33
     - 0.27
     - 3.54
   * - R1, RB1, RB2, RF
     - 0.03
     - 0.04
     - 0.01
     - 0.04
     - 0.08
   * - wiring
     - 0
     - 47.92
     - 0
     - 36.58
     - 34.27
   * - NF
     - 1.231 dB
     - 1.588 dB
     - 2.155 dB
     - 2.310 dB
     - 2.431 dB

After extraction the wiring is the largest contributor at tt. Most of it lies on the rfin net between the port and M1's gates. The largest single resistor, 2.25 ohm beside the rfin port, gives 16.6% of the output noise at tt, and the resistor beside the src port 1.8%. This is the gate resistance that the ``m1_rg`` row holds under 10 ohm (5.41 ohm at tt), seen through an input whose real part at the gate is some tens of ohms, and the extracted core reads 0.36 dB more NF at tt than the schematic. M1's own share falls from 87% to 35% at tt, more than the wiring alone explains. The schematic runs with networks matched to the extracted core, where its input is mismatched (S11 -5.0 dB at tt), so the source impedance that its M1 sees is not the extracted core's, and the two columns compare the same networks rather than the same match.

Resistor noise study
--------------------

The kit writes the body of res_xhigh_po as a resistor whose value depends on the voltage across it, and ngspice simulates such an element without thermal noise and without the temperature coefficient of its model. Only the two heads of about 68 ohm each keep both. A res_xhigh_po of 10 kohm therefore shows the noise of 136 ohm and the same resistance at -40 C and 85 C. ``models/res_linear_sky130.spice`` holds a linear copy written from the kit model's own figures at zero bias: the sheet and head resistance, their corner spread and mismatch, the body's tc1 of -1.47e-3 - 5e-7 times the sheet resistance (-2.47e-3/K at tt) and tc2 of 2.7e-6 from a tnom of 25 C, the heads' coefficients, and the terminal capacitance. It leaves out the voltage coefficient, which is worth under 0.3% at the core's biases. res_high_po (R1 and RF) is written as plain resistors in the kit and keeps both, and so does SG13G2's rppd.

``make resnoise KIT=sky130`` runs the op, sp and noise benches on the extracted core with the kit's res_xhigh_po and with the copy in its place, at the three corners and at two crossings: ss_cold_low (ss, high passives, 1.62 V, -40 C) and ff_hot_high (ff, low passives, 1.98 V, 85 C). It fails when R2's restored noise costs 0.1 dB of NF or more at ss, which it finds by putting R2 alone back on the kit model. ``.ci/run`` runs it.

.. list-table:: Extracted core, kit model against the restored copy
   :header-rows: 1

   * - Condition
     - idd kit / restored, mA
     - NF kit / restored, dB
     - GA kit / restored, dB
     - S11 kit / restored, dB
   * - tt
     - 2.929 / 2.929
     - 1.588 / 1.677
     - 17.96 / 17.95
     - -19.47 / -19.45
   * - ss
     - 2.092 / 2.095
     - 2.310 / 2.431
     - 16.42 / 15.89
     - -13.78 / -13.56
   * - ff
     - 4.095 / 4.091
     - 1.055 / 1.121
     - 18.95 / 19.40
     - -17.80 / -17.97
   * - ss_cold_low
     - 1.891 / 1.888
     - 1.395 / 1.454
     - 17.41 / 17.95
     - -15.62 / -15.96
   * - ff_hot_high
     - 4.197 / 4.201
     - 1.693 / 1.823
     - 18.15 / 17.72
     - -20.62 / -20.10

R2 costs 0.056 dB of NF at ss with its noise restored. A hand estimate gives the same: the series capacitor turns the 50 ohm source into about 712 ohm in parallel at the gate, R2's copy reads 39.2 kohm at ss and 85 C, so R2 raises F by (358 K / 290 K) x 712 / 39200 = 0.0224, or 0.056 dB at F = 1.73. The same estimate gave 0.222 dB for R2 of 10 kohm, where the run gave 0.204 dB.

The restored copy moves NF by +0.06 to +0.13 dB, mostly through R2 and RD, and hardly moves the supply current, because R1 is a res_high_po and the divider's two legs share one coefficient. RD follows its coefficient as well, so GA falls by 0.53 dB at ss and 85 C and rises by 0.45 dB at ff and -40 C. Every row that the study runs still holds with the restored copy, and GA keeps 0.89 dB over the datasheet's 15.0 dB at ss. The sign-off figures use the kit model, so at ss they read NF 0.12 dB low and GA 0.53 dB high.

When R1 was a res_xhigh_po of 4.91 kohm and R2 one of 10 kohm, the same study gave these figures.

.. list-table:: Extracted core with R1 a res_xhigh_po and R2 of 10 kohm
   :header-rows: 1

   * - Condition
     - idd kit / restored, mA
     - NF kit / restored, dB
   * - tt
     - 2.942 / 2.944
     - 1.607 / 1.833
   * - ss
     - 2.107 / 2.285
     - 2.328 / 2.530
   * - ff
     - 4.105 / 3.797
     - 1.071 / 1.275
   * - ss_cold_low
     - 1.843 / 1.669
     - 1.421 / 1.609
   * - ff_hot_high
     - 4.329 / 4.608
     - 1.711 / 2.037

R2 then cost 0.204 dB of NF at ss and was the fourth contributor, 9.7% of the output noise, after M1, the wiring and M2. The current moved by -9.5% to +8.5% at the temperature extremes, since R1 sets the reference current, and the bias sweep's mismatch decks at ff_hot_high, run once with the copy in place of every res_xhigh_po, reached 5.13 mA at mean plus 3 sigma (``doc/sizing.rst``). Those two results set R2 to 40 kohm and R1 to a res_high_po.

``tests/studies/test_resnoise.py`` holds the copy to the kit model and to its own coefficients. A copy of 10 kohm shows 4kTR of noise within 1% at 27 C, reads the kit's resistance within 0.5% at 27 C at nominal and low passives, and moves between -40 C and 85 C as its coefficients predict, tightly enough that a slip of sign or a factor of 2 in any coefficient fails. At high passives it reads 0.516% under the kit, because it applies the body's tc1 over the 2 K from its tnom, which the kit model drops. That case is a listed miss in ``signoff/pending``. The kit model shows neither the noise nor the movement, which the test holds as a known difference.

Saturation margins
------------------

``make margins KIT=sky130`` runs the op bench's circuit on the schematic netlist at two slow points, with the divider ratio of the sizing file, and prints VDS - VDSAT of M1 and M2. ``benches/margins.tcl`` fails when either margin is under 50 mV at either point.

.. list-table::
   :header-rows: 1

   * - Point
     - Supply
     - Temperature
     - idd
     - vload
     - M1 margin
     - M2 margin
   * - ss_hot (ss, high passives)
     - 1.62 V
     - 85 C
     - 2.124 mA
     - 1.372 V
     - 243.6 mV
     - 871.2 mV
   * - ss_cold_low (ss, high passives)
     - 1.62 V
     - -40 C
     - 1.914 mA
     - 1.403 V
     - 276.6 mV
     - 958.4 mV

M1 has the least margin, 244 mV at ss and 85 C. The plain divider holds both devices in saturation, so no replica leg is needed.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Result
   * - CS fingers halved
     - ``tests/faults/sky130_cs_fingers_halved.patch``, on the sizing file, the schematic and so the layout
     - ``spec:ga``
     - caught at ss only, 9.16 dB (13.82 dB at ff)
   * - CS fingers halved, on the datasheet's gain
     - the same patch
     - ``spec:ga_datasheet``
     - caught at every corner, 9.16 to 13.82 dB against 15.0 dB
   * - CS fingers halved, on the match
     - the same patch
     - ``spec:s11``
     - caught at every corner, -0.95 to -0.61 dB
   * - decap removed
     - ``tests/faults/sky130_decap_removed.patch``, on the schematic and the layout
     - ``spec:psrr_2g44``
     - caught, 12.62 dB at ff

The faults are judged on the extracted core, with the figures of ``signoff run signoff/lna_core_sky130.toml``. Halving M1 halves its current through the mirror and detunes the input match, and the GA row catches it at ss only. ``doc/design_review.rst`` (finding 18) gives the three recorded runs of ``make halved KIT=sky130``: with networks matched again to the halved core, it gains more than the whole core, and at the slow, cold, low-supply crossing it passes the GA row with 10.40 dB. The datasheet's gain row and the s11 row catch the patch at every corner.

``ga_datasheet`` and ``ga_datasheet_mc`` are rows of the project's own. They hold the extracted GA at 15.0 dB or more at tt, ss and ff and over the 30 mismatch samples. The value is the least extracted GA of the run in the results above (16.42 dB at ss, the samples reaching down to 17.75 dB), less 1 dB and rounded down to 0.5 dB. It was set once and is not lowered for a later design.

The SG13G2 core
---------------

``xschem/lna_core_ihp.sch`` comes from ``sizing/lna_ihp.tcl`` by the same generator (``make core-schematic KIT=ihp``), with the same ports and topology. ``make netlist KIT=ihp`` netlists it with the kit's xschemrc into ``build/ihp/netlist/lna_core.spice``. Each transistor is one device of the total width with ``ng`` equal to the finger count, as the sizing decks simulate it, and the body of each rppd resistor is vss.

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device
     - Size
   * - M1
     - sg13_lv_nmos
     - 72 fingers of 4 um x 0.13 um (w 288 um, ng 72)
   * - M2
     - sg13_lv_nmos
     - 40 fingers of 4 um x 0.13 um
   * - M3
     - sg13_lv_nmos
     - 2 fingers of 4 um x 0.13 um, diode
   * - R1, R2
     - rppd, 1 um
     - 24.2 um and 38.65 um, 6.29 kohm and 10.0 kohm
   * - RB1, RB2
     - rppd, 1 um
     - 22.505 um and 85.545 um, 5.85 kohm and 22.0 kohm
   * - RF
     - rppd, 20 um
     - 2.04 um, 30 ohm
   * - RD
     - rppd, 2 um
     - 4.37 um, 600 ohm
   * - CF
     - cap_cmim
     - 30 units of 30 um x 30 um, about 40 pF
   * - CG
     - cap_cmim
     - 2 units of 30 um x 30 um

CF and CG keep the whole 30 um units of the sizing file, because ``lew::decap`` does not draw cap_cmim yet. CF takes 27000 um2 of cap_cmim, and the whole core is expected to fit the 40000 um2 of the area row without MOS capacitance under the MIM. The schematic therefore holds none. The layout will show whether the area asks for it.

SG13G2 models
~~~~~~~~~~~~~

This machine sets ``PDK=sky130A``, and the kit's ``.spiceinit`` loads the OSDI models through ``$PDK``, so a run that uses it as it is loses the PSP model and stops. Every SG13G2 run of the project's own copies the kit's ``.spiceinit`` into its folder and sets ``PDK=ihp-sg13g2`` (``benches/match.py``, ``benches/margins.tcl`` and the sizing scripts). signoff's own runs get the models another way. signoff writes a start-up file of its own that loads every OSDI file of the kit by path, points ngspice at it through ``SPICE_USERINIT_DIR``, and sets ``PDK=ihp-sg13g2``.

``tests/benches/test_ihp_models.py`` holds both. It runs the op bench's circuit on the SG13G2 netlist with the kit's ``.spiceinit`` and lists M1, whose model header reads PSP103VA, and shows that the same run with ``PDK=sky130A`` loses it. It then runs ``signoff sim`` on the op bench at tt and asks for the same supply current within 0.1%, which only the PSP model gives.

SG13G2 results
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Margin
   * - ga
     - at least 10 dB
     - 17.91
     - 16.11
     - 18.97
     - 6.11 dB
   * - nf
     - at most 3.5 dB
     - 1.005
     - 1.561
     - 0.624
     - 1.94 dB
   * - nf_xcheck
     - at most 0.1 dB
     - 3e-7
     - 5e-7
     - 2e-7
     - 0.1 dB
   * - s11
     - at most -10 dB
     - -23.26
     - -12.23
     - -18.25
     - 2.23 dB
   * - k
     - above 1
     - 1.43
     - 1.48
     - 1.55
     - 0.43
   * - delta
     - below 1
     - 0.99984
     - 0.99985
     - 0.99984
     - 0.00015
   * - idd
     - at most 5 mA
     - 2.817
     - 1.907
     - 3.964
     - 1.04 mA
   * - psrr_100m
     - at least 20 dB
     - 38.98
     - 39.63
     - 38.43
     - 18.43 dB
   * - psrr_2g44
     - at least 20 dB
     - 28.86
     - 29.90
     - 27.78
     - 7.78 dB
   * - s12 (stretch)
     - at most -30 dB
     - -30.98
     - -30.27
     - -32.53
     - 0.27 dB

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least over 30 samples
     - Greatest over 30 samples
   * - idd_mc
     - at most 5 mA
     - 2.533 mA
     - 2.997 mA
   * - ga_mc
     - at least 10 dB
     - 17.48 dB
     - 18.15 dB

The two noise figures agree within 1e-6 dB on SG13G2, against 0.09 dB to 0.12 dB on the SKY130 schematic and 0.07 dB to 0.10 dB on its extracted core. The attenuator of the noise test reads alike by both methods, so the SKY130 difference lies in how the two analyses take the noise of the BSIM4 devices. It has not been traced further. The gate-bias rows hold the SG13G2 gate between 0.48 V and 0.59 V, 50 mV beyond the op bench's 0.535 V to 0.538 V.

SG13G2 headroom
~~~~~~~~~~~~~~~

``make margins KIT=ihp`` runs the same check at 1.08 V. It also fails when vload falls under the 1.0 V of the plan's headroom budget.

.. list-table::
   :header-rows: 1

   * - Point
     - Supply
     - Temperature
     - idd
     - vload
     - M1 margin
     - M2 margin
   * - ss_hot (ss, high passives)
     - 1.08 V
     - 85 C
     - 1.907 mA
     - 1.018 V
     - 75.5 mV
     - 617.5 mV
   * - ss_cold_low (ss, high passives)
     - 1.08 V
     - -40 C
     - 1.639 mA
     - 1.027 V
     - 67.4 mV
     - 705.5 mV

The divider ratio of the bias sweep holds both devices with 67 mV to spare at the least, so no replica leg is needed on SG13G2 either.

SG13G2 faults
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Result
   * - CS fingers halved
     - ``tests/faults/ihp_cs_fingers_halved.patch``
     - ``spec:ga``
     - caught at ss only, 8.83 dB
   * - CS fingers halved, on the match
     - the same patch
     - ``spec:s11``
     - caught at every corner, -1.50 to -0.82 dB
   * - decap removed
     - ``tests/faults/ihp_decap_removed.patch``
     - ``spec:psrr_2g44``
     - caught, 7.18 dB at ss

Checks of the bench figures
---------------------------

``make test`` holds the figures that signoff does not simulate again against a second calculation.

.. list-table::
   :header-rows: 1

   * - Test
     - What it holds
   * - ``tests/benches/test_noise_method.py``
     - the noise bench's own control lines on a matched 3 dB pad at -40 C and 85 C, by both methods, within 0.05 dB of F = 1 + (L - 1) T / 290
   * - ``tests/benches/test_sp_figures.py``
     - GA, K min and delta max of the sp bench at tt against scikit-rf on the same S-parameters
   * - ``tests/benches/test_rejection.py``
     - ``rej_100m_db`` at tt against a hand calculation of the RF-CF filter and the output coupling, within 3 dB
   * - ``tests/benches/test_match.py``
     - the matching generator on known loads, within 1% of the hand values, and its refusal of missing or garbled results
   * - ``tests/benches/schematic.test``
     - both schematics against their sizing files and their generator, and the SKY130 CF, CG and M4 against the decap plan and the layout's dummy
   * - ``tests/benches/margins.test``
     - the saturation margin check and the SG13G2 vload budget
   * - ``tests/benches/test_ihp_models.py``
     - the PSP model of the SG13G2 M1, in the project's own runs and in signoff's
   * - ``tests/studies/test_resnoise.py``
     - the linear copy of res_xhigh_po against 4kTR, the kit's resistance and its own coefficients, the search for R2, and the study's bound on R2's cost
   * - ``tests/studies/test_noise_budget.py``
     - the grouping of ngspice's noise generators into contributors, and the check that the shares add up to the total
   * - ``tests/studies/test_layout_figures.py``
     - the decap's ESR and the net capacitance on small networks against hand values, with two leads in both orders, and the refusal of a broken network
   * - ``tests/studies/test_halved.py``
     - the case list, the ss matching deck and the reading of the halved core's figures
