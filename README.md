# lewrfcells

lewrfcells is a library of RF layout primitives for Magic, written in Tcl, for the SKY130 and SG13G2 process kits. Its commands live in the namespace `lew` and draw every shape themselves from a rule table for each kit. The library is proved on one 2.44 GHz cascode LNA core that shares its die with digital logic. The core is sized with the S-parameter and gm/ID method of *A Novel Design and Optimization Approach for Low Noise Amplifiers (LNA) Based on MOST Scattering Parameters and the gm/ID Ratio*, drawn in xschem, laid out from the primitives and signed off after extraction on both kits.

Today the library draws `lew::rfmos`, `lew::ring`, `lew::stack`, `lew::mirror`, `lew::decap` and `lew::res` on SKY130, and a gallery of cells made from them is signed off in CI. The sizing method runs on both kits, from the gm/ID characterisation to the maps of gain and noise figure, the bias network over the corners, the chosen point in `sizing/lna_<kit>.tcl` and its agreement with ngspice. The core has a schematic on each kit, typed out from its sizing file, and four benches that hold every binding row on the SG13G2 schematic and on the extracted SKY130 core at tt, ss and ff and over 30 mismatch samples. In the bench networks, which are matched to the extracted core, the SKY130 schematic misses s11 at every corner and the noise cross-check at tt and ff. On SKY130 `lew::block` lays the core out from the same sizing file. The SG13G2 primitives and core layout are not built yet. Every part that is still open is a row in `signoff/pending`.

## Getting started

You need these tools on `PATH`: Magic 8.3, Netgen, KLayout, xschem, ngspice, `tclsh` 8.6 with tcllib, gnuplot, GNU Make, Python 3 with pytest and scikit-rf, and the sign-off command `signoff`. `PDK_ROOT` must hold `sky130A` and `ihp-sg13g2`, and `PYTHON_EXE` must name a Python that has the `klayout` module.

Two commands cover normal use.

| Command | What it does |
|---|---|
| `make` | Builds the main job on the default kit, sky130: the primitive gallery from layout to `signoff run`, then the LNA core's sign-off |
| `make test` | Runs the tests and ends with one line `N passed, N failed` |

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed items, each of them listed in `signoff/pending` with its reason.

Today `make` ends `SIGNOFF PASS`: the SKY130 gallery and core pass every check, row and fault. `make KIT=ihp` ends `SIGNOFF OPEN` and still exits with status 0, because the SG13G2 core has no layout yet. `signoff/pending` lists what stays open, among it the SG13G2 core, the hand-over views other than the SKY130 LEF, and the range crossings.

## Make targets

Every target takes `KIT=sky130` (the default) or `KIT=ihp`. Outputs go to `build/<kit>/` and are never committed.

| Target | Output |
|---|---|
| `layout` | `build/<kit>/mag/`, `gds/` and `lef/` for every gallery cell and for the core, drawn by `lew::block` from `sizing/lna_<kit>.tcl` |
| `netlist` | `build/<kit>/netlist/<cell>.spice`, netlisted by xschem from `xschem/gallery/<kit>/`, and `build/<kit>/netlist/lna_core.spice` from `xschem/lna_core_<kit>.sch` |
| `core-schematic` | `xschem/lna_core_<kit>.sch`, typed out from `sizing/lna_<kit>.tcl` |
| `matching` | `benches/match_<kit>.spice`, the bench matching networks computed at tt from the extracted core of a kit whose core is laid out, and from the schematic of the other (see `doc/benches.rst`) |
| `margins` | VDS - VDSAT of M1 and M2 on the core schematic at ss, 85 C and at ss, -40 C, low supply, failing under 50 mV (and on SG13G2 under 1.0 V of vload) |
| `resnoise` | SKY130 only: the resistor noise study, the extracted core's op, sp and noise with the kit's res_xhigh_po and with its linear copy at the corners and two crossings, failing when R2's restored noise costs 0.1 dB of NF or more at ss (see `doc/benches.rst`) |
| `noisebudget` | SKY130 only: each contributor's share of the output noise at tt and ss, on the schematic and the extracted core |
| `halved` | SKY130 only: the halved CS fingers with the bench networks, with networks matched to them again, and at the cold crossing, on two copies of the committed tree under `build/halved/` (see `doc/design_review.rst`, finding 18) |
| `ringcheck` | the ring and tub rule on every gallery cell and on the core |
| `picture` | `doc/images/lna_core_<kit>.png`, the core's layout rendered from its GDS by `layout/render.py` |
| `signoff` | `signoff run` on the gallery and on the LNA core of the kit |
| `sizing` | the sweeps and maps under `build/sizing/<kit>/`, the constants and resistor kinds in `sizing/<kit>/`, the chosen point `sizing/lna_<kit>.tcl`, the bias network over the corners and the agreement with ngspice (see `doc/sizing.rst`) |
| `speed` | the time of the Tcl method against ngspice on part of the map, a report that gates nothing |
| `test` | the Tcl tests inside Magic and in tclsh, and the Python tests |

SG13G2 has no gallery yet, so `make layout KIT=ihp` stops with a message, `make netlist KIT=ihp` netlists only the core, and `make signoff KIT=ihp` runs only the core's configuration. `make sizing` runs on both kits.

## Using the library

You load the package into Magic started with the kit's rcfile, for example `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`, and then add `lew` to `auto_path` and call `package require lew`. Each command draws a new cell in memory and returns its name. These lines draw on SKY130 as written.

    lew::rfmos  -kit sky130 -dev nfet_01v8 -w 4 -l 0.15 -nf 24 -gate both_ends
    lew::mirror -kit sky130 -ratio 1:20 -dummies 2 -centroid 1
    lew::ring   -kit sky130 -type ptap -around core -dnw 1
    lew::decap  -kit sky130 -dev cap_mim_m3_1 -c 4p

`lew::block lna_core -kit sky130 -from sizing/lna_sky130.tcl` draws the whole core (see The LNA core layout below). The same lines with `-kit ihp` stop with an error that SG13G2 is not drawn yet and name the row of `signoff/pending` that holds it open.

A drawn cell lives in Magic's memory until you save it. `writeall force CELL` writes the cell and the cells inside it as `.mag` files in the current folder, and `getcell CELL child 0 0 parent X Y` places it in the edit cell of your own layout at X, Y in um.

    lew::rfmos -kit sky130 -nf 4 -name lna_input
    writeall force lna_input
    load my_top
    getcell lna_input child 0 0 parent 10 0
    save my_top

### Commands and options

Options in brackets may be left out. Their defaults are in the option table below.

| Command | Draws |
|---|---|
| `lew::rfmos -kit K [-dev D] [-w W] [-l L] -nf N [-gate one_end\|both_ends] [-name CELL]` | a multi-finger MOSFET with N fingers of width W and length L in um |
| `lew::ring -kit K [-type ptap\|ntap] -around CELL [-dnw 0\|1] [-name CELL]` | a new cell holding CELL inside a closed tap ring |
| `lew::stack -kit K [-dev D] -cs CELL -cg CELL -shared_diff 0\|1 [-name CELL]` | the CS-CG cascode of two rfmos cells |
| `lew::mirror -kit K [-dev D] -ratio A:B -dummies N [-centroid 0\|1] [-w W] [-l L] [-name CELL]` | a current mirror of A reference and B output fingers in one row, with N dummies at each end |
| `lew::decap -kit K -dev D -c VALUE [-name CELL]` | an array of MIM units of at least VALUE |
| `lew::res -kit K -dev D -r VALUE [-w W] [-name CELL]` | a poly resistor of VALUE at the kit width W, in series legs |
| `lew::block NAME -kit K -from FILE` | the LNA core from a sizing file, with its parts as cells named NAME_M1, NAME_R1 and so on |

A call with `-help`, or with no options, prints the command's options with their defaults and limits and draws nothing.

| Option | Default | Range on SKY130 | Source of the upper limit |
|---|---|---|---|
| `-dev` of rfmos, stack, mirror | nfet_01v8, the core's device | MOSFETs of the kit | |
| `-w` of rfmos, mirror | 2 um, the core's finger | 0.42 um (difftap.2) to 100 um | largest width of the nfet_01v8 model bins (wmax) |
| `-l` of rfmos, mirror | 0.15 um, the core's finger | 0.15 um (poly.1a) to 100 um | largest length of the model bins (lmax) |
| `-nf` of rfmos | none | 1 to the fingers of a 200 um row, 464 at 0.15 um | the 200 um side of the core's area budget of 0.04 mm2 |
| `-ratio` of mirror | none | whole A:B whose row, dummies included, fits 200 um | as for `-nf` |
| `-dummies` of mirror | none | 0 to 10 at each end | the project's limit, five times the core mirror's 2 |
| `-c` of decap | none | 2.645 fF (one 1 um unit, capm.1) to 65.4496 pF (36 units) | the most 30 um units that fit the core's area budget |
| `-r` of res | none | one leg of the least length to 50 legs of 20 um | the project's most legs, which stops a mistyped value before it draws for minutes |
| `-w` of res | 1.41 um | res_xhigh_po: 0.35, 0.69, 1.41, 2.85 or 5.73 um, the kit's widths. res_generic_po: 0.33 um (poly.3) to 20 um | the project's leg limit of 20 um |
| `-gate`, `-type`, `-dnw`, `-centroid` | one_end, ptap, 0, 1 | the listed choices | |
| `-name` | made from the options | a new cell name | |

Lengths are plain numbers in um. A capacitance or a resistance is a plain number in pF or ohm, or a number with a SPICE scale suffix (f, p, n, u, m, k, meg or g, in either case) and an optional unit name, so `4`, `4p` and `4pF` all ask for 4 pF and `10k` and `10kohm` for 10 kohm. As in SPICE, `m` and `M` are milli, so `-r 1M` asks for a milliohm and is refused with a hint to write `1meg`. Numbers are read as decimals only, so `-nf 010` draws 10 fingers and `0x18` is refused.

Every value is checked before anything is drawn, and a refused call leaves Magic's cells as they were. An unknown kit such as `nokit`, an unknown option, a value past a lower or upper limit, a value off the manufacturing grid, NaN or Inf, a device the kit lacks or of the wrong kind (a capacitor given to `lew::rfmos`), an n-tap ring around a cell that holds an NMOS, and a kit whose technology Magic has not loaded each stop the command with an error that names the value and the limit. The rule values and the upper limits sit in `lew/kit/sky130.tcl`, each with the name of the kit rule or the reason that sets it.

### How the cells are drawn

In `lew::rfmos` the fingers stand side by side, with source and drain regions alternating from a source at the left. The source strips run down on metal2 to a source bar, and the drain strips rise on metal2 to a drain bar. Above the fingers, each finger's poly meets a poly strap that is contacted along its whole length through local interconnect and mcon into a metal1 gate bus 1 um wide, so every finger has its own contacts into the bus. With `-gate both_ends` a second strap and bus lie below the fingers, and a metal1 link at the left joins the two buses. The gate port is the upper bus.

`lew::stack -shared_diff 0` places the CG rfmos over the CS rfmos and straps the CS drain bar to the CG source bar in metal2, which is the cascode port `x`. With `-shared_diff 1` the stack draws one row in which each finger is a CS gate and a CG gate over the same diffusion, with the cascode node as uncontacted diffusion between them. It needs equal finger width, length and count in both cells, and refuses unequal ones with an error that names both, before it looks at the cell name.

`lew::mirror` takes any A:B of whole numbers. Neighbouring fingers of one device share their drain columns, and an odd count ends in a drain column of its own. With `-centroid 1` the reference stands at the centre with B/2 output fingers on each side, so B must be even. An odd reference stands between two extra dummy fingers there, because its own drain column would otherwise touch the first output column and short `dref`. In a plain row an odd reference puts its own drain column at the outer end. Reference drains rise on metal2 to `dref` and output drains fall on metal2 to `dout`. The dummies have their gate and source on the source net, and a dummy beside a drain column has that drain.

`lew::decap` takes the unit capacitance from the kit model of cap_mim_m3_1, 2.0 fF/um2 over the plate grown by 0.15 um on each side. A value up to one 30 um unit is drawn as one unit sized to it. A larger value takes the fewest 30 um units that reach it, cut back to the least grid side that still does, so the array lands within a grid step of the value.

`lew::res` takes the sheet and end resistance from the kit model of res_xhigh_po and draws legs of at most 20 um joined in series in metal1. Widths other than the kit's five and bodies shorter than the least length are refused. With `-dev res_generic_po` it draws the kit's 48.2 ohm n+ poly at any grid width from 0.33 um (poly.3) to 20 um. That model has no head term, so `lew::res` estimates each contacted head from Magic's extraction rules (8.5 ohm at 5 um) and draws the body shorter by the two heads, so that the drawn resistor extracts to the value.

`lew::ring -dnw 1` puts a deep n-well under the p-tap ring and the enclosed devices, and closes the tub with an n-well ring that carries its own n-tap ring. The new cell labels the ports of the enclosed cell again at its own top level. `-type ntap` fills the ring's hole with n-well, so it is meant for p-channel devices and resistors, and a cell holding an NMOS at any depth is refused.

| Port | Layer | Cell | Meaning |
|---|---|---|---|
| d | metal2 | rfmos | drain bar |
| g | metal1 | rfmos | upper gate bus |
| s | metal2 | rfmos | source bar |
| b | metal1 | ring | p-tap ring, the body of the enclosed devices |
| nw | metal1 | ring with `-dnw 1` | n-well ring over the edge of the deep n-well |
| d, g2, x, g1, s | metal2, metal1, metal2, metal1, metal2 | stack | CG drain, CG gate, cascode node (only with `-shared_diff 0`), CS gate, CS source |
| dref, dout, g, s | metal2, metal2, metal1, metal1 | mirror | reference drain, output drain, common gate, source |
| top, bottom | metal4, metal3 | decap | top plates, bottom plates |
| plus, minus | metal1 | res | ends of the resistor |

`-w` is the width of one finger. A SKY130 schematic of such a device writes it at the finger width with `m` equal to the finger count, because the kit models give another current for `nf` greater than 1 than for the same fingers in parallel.

### Current density

Every conductor that carries the supply current is sized for the specification's 5 mA, the limit of its idd row, at the kit's DC current-density limit of its layer. The rule table of the kit holds the limits with their source, the layer sections of the kit's technology LEF of sky130_fd_sc_hd. The kit states them at a junction temperature of 90 C and gives none at the plan's 100 C, so the 90 C figures are used as they stand. It gives none for li1 or poly, so neither carries supply current by rule.

| Layer | Limit | For 5 mA |
|---|---|---|
| metal1, metal2 | 2.8 mA/um | 1.79 um |
| metal3, metal4 | 6.8 mA/um | 0.74 um |
| metal5 | 10.17 mA/um | 0.495 um |
| mcon | 0.36 mA a cut | 14 cuts |
| via | 0.29 mA a cut | 18 cuts |
| via2, via3 | 0.48 mA a cut | 11 cuts |
| via4 | 2.49 mA a cut | 3 cuts |

`lew::current_width LAYER CURRENT` gives the least width of a metal for a current in mA, rounded up to the 5 nm grid, and `lew::current_vias LAYER CURRENT` gives the least number of cuts. LAYER is a key of the rule table, m1 to m5, mcon or via1 to via4. The source and drain bars of `lew::rfmos`, the drain bar of the shared stack and the metal1 source bar of `lew::mirror` take their width from it. The split stack lays the CG source bar over the CS drain bar, so that the cascode strap is as wide as one bar, because two bars side by side would make metal2 wider than 3 um, which needs the wider spacing of m2.3b. The CS source strap of the stack is 3 um wide. The gate buses carry no DC current and stay 1 um wide. The strips from each contact column to its bar carry only the current of the fingers beside them. In the core's CG of 40 fingers at 5 mA that is at most two fingers of 0.125 mA, 0.25 mA in all, within the 0.73 mA of a 0.26 um strip. Tests read the bars of rfmos and the stack from the saved layouts and hold each at or above 1.79 um.

## The primitive gallery

`layout/gallery_sky130.tcl` lists the gallery. Each entry names a cell, the lew command and options that draw its device, and the ring around it. Every cell but the decaps holds its device inside a `lew::ring`, so that it is DRC-clean on its own.

| Cells | Finger width | Length | Fingers | Ring |
|---|---|---|---|---|
| `rfmos_nf1_one`, `rfmos_nf1_both` | 4 um | 0.15 um | 1 | p-tap |
| `rfmos_nf2_one`, `rfmos_nf2_both` | 4 um | 0.15 um | 2 | p-tap |
| `rfmos_nf7_one`, `rfmos_nf7_both` | 4 um | 0.15 um | 7 | p-tap |
| `rfmos_nf24_one`, `rfmos_nf24_both` | 4 um | 0.15 um | 24 | p-tap |
| `rfmos_min` | 0.42 um | 0.15 um | 1 | p-tap |
| `ring_ptap` | 2 um | 0.15 um | 4 | p-tap |
| `ring_dnw` | 2 um | 0.15 um | 4 | p-tap in a deep n-well with its n-well ring |

| Cells | Device |
|---|---|
| `stack_core` | CS 104 fingers (both ends) and CG 40 fingers (one end) of 2 um x 0.15 um, `-shared_diff 0`, the core's sizes |
| `stack_shared` | 8 and 8 fingers of 4 um x 0.15 um, `-shared_diff 1` |
| `stack_min_split`, `stack_min_shared` | 1 and 1 finger of 0.42 um x 0.15 um, both settings |
| `mirror_core` | `-ratio 4:104 -dummies 2 -centroid 1` with the default finger of 2 um x 0.15 um, the core's M3 to M1 ratio |
| `mirror_min`, `mirror_min_centred` | `-ratio 2:2 -dummies 0` and `-ratio 2:4 -dummies 1 -centroid 1`, 0.42 um x 0.15 um |
| `mirror_1_20` | `-ratio 1:20 -dummies 2 -centroid 1` with the default finger of 2 um x 0.15 um, the users' line, with its odd reference between two dummies |
| `decap_20p`, `decap_2p` | 20 pF and 2 pF, the core's CF and CG, without a ring |
| `decap_9p`, `decap_0p5`, `decap_min` | 9 pF (a partial row), 0.5 pF (one sized unit) and one unit of 1 um, without a ring |
| `res_10k` | 10 kohm at 1.41 um, the value that R2 had before the resistor study |
| `res_600`, `res_35k` | 600 ohm at 5.73 um and 34.635 kohm at 1.41 um in two legs, the core's RD and RB2 |
| `res_min` | 3549 ohm at 0.35 um, the least length |
| `res_100` | 99.978 ohm of res_generic_po at 5 um, the example of res_generic_po |
| `res_rf` | 101.93 ohm of res_high_po at 5.73 um in one leg, the core's RF |
| `res_r1` | 4910.5 ohm of res_high_po at 0.69 um in one leg, the core's R1 |
| `res_r2` | 39.985 kohm of res_xhigh_po at 0.35 um in one leg, the core's R2 |

Cells ending in `_one` strap the gate on one end, and the others on both ends. The schematics in `xschem/gallery/sky130/` are typed out by `xschem/gallery/make_schematics.tcl` from the same list, and a test holds them equal to a fresh run of that script.

`signoff/lew_cells_sky130.toml` signs the gallery off. It extracts `rfmos_nf24_one` and `rfmos_nf24_both` with wire resistance and measures them with the benches `benches/gallery/rfmos_char.sp` and `benches/gallery/rfmos_char_both.sp` at VGS 0.8 V and VDS 0.9 V. The drain current of `rfmos_nf24_one` must lie within 3% of the schematic's, and its transit frequency must reach 80% of the schematic's. Both limits come from a schematic run at tt. The gate and source resistance rows are the project's own and hold both cells.

| Figure | Cell | Schematic | Extracted | Limit |
|---|---|---|---|---|
| `id_ua`, drain current | `rfmos_nf24_one` | 1681.9 uA | 1640.7 uA | 1631.4 to 1732.4 uA |
| `ft_ghz`, transit frequency | `rfmos_nf24_one` | 28.83 GHz | 26.88 GHz | at least 23.06 GHz |
| `rg_ohm`, gate resistance | `rfmos_nf24_one` | 0.53 ohm | 32.6 ohm | at most 45 ohm |
| `rg_ohm`, gate resistance | `rfmos_nf24_both` | 0.53 ohm | 16.4 ohm | at most 25 ohm |
| `rs_ohm`, source resistance | `rfmos_nf24_one` | 0.76 ohm | 1.81 ohm | at most 2.5 ohm |
| `rs_ohm`, source resistance | `rfmos_nf24_both` | 0.76 ohm | 1.85 ohm | at most 2.5 ohm |

The other primitives have rows of their own at tt. The stack and the mirror are extracted with wire resistance, and so are the resistors. The limits of the stack come from its schematic run, and the others from the value asked for.

| Figure | Cell | Schematic | Extracted | Limit |
|---|---|---|---|---|
| `id_ua`, drain current at CS gate 0.81331 V, CG gate 1.3853 V, drain 1.494 V | `stack_core` | 2756.2 uA | 2688.4 uA | 2673.5 to 2838.8 uA, 3% of the schematic |
| `ratio_error_pct`, output over 26 times the reference, less 1 | `mirror_core` | 0.000% | -1.374% | -2% to 2% |
| `ratio_error_pct`, output over 20 times the reference, less 1 | `mirror_1_20` | 0.000% | -1.331% | -2% to 2% |
| `c_pf`, capacitance at 10 MHz | `decap_20p` | 20.003 pF | 20.081 pF | 20 to 22 pF |
| `c_pf` | `decap_2p` | 2.0008 pF | 2.0117 pF | 2 to 2.2 pF |
| `c_pf` | `decap_9p` | 9.000 pF | 9.036 pF | 9 to 9.9 pF |
| `c_pf` | `decap_0p5` | 0.5002 pF | 0.5034 pF | 0.5 to 0.55 pF |
| `c_pf` | `decap_min` | 2.645 fF | 2.821 fF | 2.645 to 2.910 fF |
| `r_ohm`, resistance at 0.1 V | `res_10k` | 9996.2 ohm | 10008 ohm | 9500 to 10500 ohm |
| `r_ohm` | `res_600` | 599.56 ohm | 602.36 ohm | 570 to 630 ohm |
| `r_ohm` | `res_35k` | 34631 ohm | 34664 ohm | 32903 to 36367 ohm |
| `r_ohm` | `res_100` | 82.917 ohm, the body alone | 100.61 ohm | 94.98 to 104.97 ohm |
| `r_ohm` | `res_rf` | 101.93 ohm | 104.73 ohm | 96.84 to 107.02 ohm |
| `r_ohm` | `res_r1` | 4903.4 ohm | 4926.6 ohm | 4665 to 5156 ohm |
| `r_ohm` | `res_r2` | 39983 ohm | 40017 ohm | 37986 to 41984 ohm |

`mirror_core` takes the core's reference current of 138.63 uA into its 4 reference fingers, and `mirror_1_20` runs its single reference finger at the same 34.6575 uA. Both mirrors read low because the output fingers carry nearly all the current along the source bar, so their sources sit higher than the reference's and they see a little less VGS. `lew::mirror` draws the source bar 1.79 um wide for this reason. With a bar of 1 um, `mirror_core` read -2.36%, because its 104 output fingers lifted their sources by 4.4 mV on average against 2.8 mV under the reference. Both mirrors hold their rows, `mirror_core` with 0.63% to spare and `mirror_1_20` with 0.67%.

The stack holds its row with 0.54% to spare, 2.46% under its schematic against 3%. Most of the loss is the CS source path. In an operating-point run of the extracted netlist the sources of the 104 CS fingers sit 2.5 mV above the source port on average, about 0.93 ohm at 2.69 mA, although the stack straps the CS source bar with 3 um of metal2.

`res_rf` extracts 2.8 ohm over its schematic, as `res_600` of the same width does. The extraction puts the metal1 from each port to its head in series with the device, 2.6 ohm at plus and 0.2 ohm at minus, and the kit model has no such term. On 101.93 ohm that is 2.75%, within the 5% of its row.

The schematic figures come from `signoff sim signoff/lew_cells_sky130.toml BENCH --schematic --corner tt`, and the extracted ones from `signoff run signoff/lew_cells_sky130.toml` at tt, which ends SIGNOFF PASS. A second estimate of the schematic's transit frequency comes from one ngspice operating-point run of the same device at tt. With gm = 20.16 mS and Cgg = 117.9 fF (the intrinsic 70.6 fF plus the overlap capacitances), gm / (2 pi Cgg) gives 27.2 GHz, 6% under the bench's figure.

### Gate and source resistance

`rg_ohm` is Re(1/Y11) at 2.44 GHz with the drain shorted, taken whole. The kit models carry no gate resistance, so the schematic reads only 0.53 ohm. After extraction the figure holds the gate wiring, the source resistance and that floor. `rs_ohm` is the series source resistance that lowers a bare kit device of the same 24 fingers to the cell's drain current. The bench finds it from the current drop and from the fall of the bare device's current when its source is raised by 1 mV, which is gm + gmb + gds. The bare device carries no nrs or nrd, as the extracted fingers do not, so on the schematic `rs_ohm` reads the 0.76 ohm that the kit model adds for the schematic's nrs and nrd.

The hand estimates below use the sheet and contact resistances of the kit's Magic extraction rules (poly 48.2 ohm/sq, metal1 and metal2 0.125 ohm/sq, diffusion 120 ohm/sq, 152 ohm per poly contact cut, 185 ohm per diffusion contact cut, 9.3 ohm per mcon cut and 4.5 ohm per via1 cut). The gate estimate matches the extraction only when it counts half of each finger's poly over the channel, as for a gate joined at the middle of its finger. Left out, that term would bring the estimate down to a quarter of the extracted figure. The extraction therefore reads higher than the distributed gate resistance of the finger, which is a third of the finger's poly from one end and a twelfth from both.

| Part of the gate path, one end | Per finger | 24 fingers |
|---|---|---|
| half the channel poly, 2 um at 0.15 um | 643 ohm | 26.8 ohm |
| poly from the channel edge to the contacts, 0.19 um at 0.15 um | 61 ohm | 2.5 ohm |
| 30 poly contact cuts along the 10.04 um strap | 122 ohm | 5.1 ohm |
| 28 mcon cuts and the metal1 bus | | 0.8 ohm |
| sum | | 35.2 ohm |

With both ends the two paths are in parallel, which gives 17.7 ohm. Adding the source resistance and the 0.53 ohm floor, the estimate of `rg_ohm` is 37.6 ohm on one end and 20.1 ohm on both, against 32.6 ohm and 16.4 ohm extracted. The extraction reads 13% and 18% lower.

| Part of the source path | Each strip | Series source resistance |
|---|---|---|
| 11 diffusion contact cuts on a 4 um strip | 16.8 ohm | 1.34 ohm |
| 11 mcon cuts | 0.85 ohm | 0.07 ohm |
| 12 via1 cuts | 0.38 ohm | 0.03 ohm |
| metal2 strip down to the bar | 0.77 ohm | 0.06 ohm |
| diffusion from the contacts to the gate, 0.055 um | 1.65 ohm a finger | 0.07 ohm |
| sum | | 1.57 ohm |

Eleven inner source strips each feed two fingers and the two end strips one, so each strip's resistance counts 46/576 times in the series source resistance. The estimate of 1.57 ohm stands against 1.81 ohm and 1.85 ohm extracted, 13% and 15% lower. The drain strips have the same contacts and lower the current a little through gds, which the estimate leaves out.

## The LNA core layout

`lew::block lna_core -kit sky130 -from sizing/lna_sky130.tcl` draws the SKY130 core from its sizing file, and `make layout` draws it after the gallery. Every shape of the core comes from a lew command. The core is one cell of three regions.

| Region | Holds |
|---|---|
| transistor island | the stack of M1 (104 fingers of 2 um, gated on both ends) under M2 (40 fingers, also gated on both ends, so that its gate is reached on the link), with M3 (4 fingers) left of M1's row and one dummy finger of the same size between them, all inside one p-tap ring over one deep n-well with its n-well ring |
| resistors | R2 and R1 left of the island, R2 at the height of M1's gate bus, and RD, RF, RB1 and RB2 right of it, RD first beside the route from M2's drain bar, all outside the tub |
| capacitors | CF below everything, flipped so that its top plate's bus faces the core, and CG right of the resistors |

![SKY130 LNA core](doc/images/lna_core_sky130.png)

The picture is rendered from the GDS by `make picture`.

| Port | Edge | Net |
|---|---|---|
| rfin | left | M1's gate, reached on the metal1 link of its two buses, and R2 |
| src | left | M1's source strap under a via2 array, fed from its middle |
| vss | left | a metal3 rail in the channel above CF, joined to CF's bottom plate, CG's bottom plate, RB2, the dummy, M3's source and the p-tap ring |
| rfout | right | M2's drain bar under a via2 array, RD |
| vload | right | a metal4 rail over CF's top bus along its whole width and on under CG, RD, RF, R1 and RB1 |
| vdd | top | RF and the n-well ring of the deep n-well |

Every port is a metal3 square of 2 um on the core's edge. The long routes run on metal3 and cross on metal4, each 2 um wide, so that every route of the supply path takes more than the 5 mA of the current-density rule. Three routes are drawn for resistance rather than current. The src route is 4 um of metal3 with metal4 over most of its length, because its resistance adds to M1's source. The contacts from the rfin route fill M1's gate link from one bus to the other. RF's two heads are fed from metal pads beside them, which take contacts of every level, since a head alone has room for only a few. The cascode node, M3's gate and drain and M2's gate stay inside the core, each labelled with its schematic name (node, reference, gate2) for the benches, and gate2 runs in a narrow metal3 route between the output resistors' heads and M2's drain bar.

M1, M2 and M3 have fingers of 2 um. With the 4 um fingers of the first layout, M1 read 10.4 ohm of gate resistance after extraction, over the plan's 10 ohm, because Magic counts the poly of each finger from its channel to each strap, and that part came to 8.6 ohm for 40 fingers. On 2 um fingers it comes to 2.6 ohm for 104 fingers, and `make sizing` chose the point again on them.

RF is a res_high_po of 5.73 um, whose kit model holds its contacted heads, so the schematic simulates the resistance that the layout extracts. It was a res_generic_po, whose model leaves the heads out, and the schematic then simulated 82.9 ohm against the 100 ohm of the layout, so the schematic's supply current stood 8% over the extracted one. The sizing asks 102 ohm, the value of the res_high_po near its least length.

The core measures 137.48 um x 129.76 um, 17839 um2 against the stretch row's 40000 um2. `signoff/lna_core_sky130.toml` extracts it with wire resistance and measures every row on the extracted netlist. DRC (the kit's KLayout deck and Magic's rules) and LVS pass, and the ring and tub rule passes on all 149 gates with `--dnw`.

### Bench networks

The bench matching networks of SKY130 are computed from the extracted core at tt, as a designer matches the real core. `make matching KIT=sky130` runs `signoff extract signoff/lna_core_sky130.toml` and `benches/match.py` on its netlist, and `.ci/run` fails when the result differs from the committed `benches/match_sky130.spice`. The networks stay the same at every corner, sample and fault. The SG13G2 networks still come from its schematic until that core has a layout.

| Element | From the schematic, 4 um fingers | From the extracted core, 2 um fingers | From the extracted core, R1 res_high_po and R2 of 40 kohm |
|---|---|---|---|
| lin | 8.158 nH | 5.657 nH | 5.724 nH |
| cin | 284.7 fF | 368.0 fF | 358.5 fF |
| ld | 8.954 nH | 8.239 nH | 8.212 nH |
| cout | 432.2 fF | 421.1 fF | 420.9 fF |

The last column is committed. The middle one held while R2 was 10 kohm, which loaded the input more.

The schematic does not meet the s11 row with these networks (-5.0 dB at tt), because 19 fF from rfin to the cascode node and the layout's gate resistance move the extracted input away from the schematic's. `signoff run` judges the extracted core only.

### Rows after extraction

The figures come from `signoff run signoff/lna_core_sky130.toml`, which ends SIGNOFF PASS.

| Row | Limit | tt | ss | ff | Margin at the worst corner |
|---|---|---|---|---|---|
| ga, dB | at least 10 | 17.96 | 16.42 | 18.95 | 6.42 dB |
| nf, dB | at most 3.5 | 1.59 | 2.31 | 1.05 | 1.19 dB |
| nf_xcheck, dB | at most 0.1 | 0.081 | 0.073 | 0.091 | 0.009 dB |
| s11 at 2.44 GHz, dB | at most -10 | -19.47 | -13.78 | -17.80 | 3.78 dB |
| k | at least 1 | 2.63 | 3.24 | 2.19 | 1.19 |
| delta | at most 1 | 0.99972 | 0.99977 | 0.99967 | 0.00023 |
| idd, mA | at most 5 | 2.93 | 2.09 | 4.09 | 0.91 mA |
| psrr_100m, dB | at least 20 | 42.47 | 43.91 | 41.19 | 21.19 dB |
| psrr_2g44, dB | at least 20 | 29.78 | 31.85 | 27.93 | 7.93 dB |

The s11 row is held at 2.44 GHz alone. With the bench networks, S11 at 2.400 GHz, the lower edge of the ISM band, misses -10 dB at ss.

Over 30 mismatch samples at tt the extracted core draws 2.75 to 3.28 mA (idd_mc, at most 5 mA) and gives 17.75 to 18.30 dB of GA (ga_mc, at least 10 dB). `doc/benches.rst` sets each margin beside the schematic's. The noise cross-check keeps the least margin. It measures how far ngspice's `.noise` and `.sp` noise disagree on the SKY130 transistor model, not the design, and `studies/noise_methods.sp` shows the same disagreement on one generic stage with that noise model.

The datasheet guarantees 15.0 dB of GA at 2.44 GHz. The project's own rows `ga_datasheet` (tt, ss and ff) and `ga_datasheet_mc` (30 samples) hold the extracted core to it. The value is the least extracted GA of the run above over the corners and samples, 16.42 dB at ss, less 1 dB and rounded down to 0.5 dB. It was set once on this design and is not lowered for a later one.

The project adds rows of its own, which an RF designer reads first after extraction. Each is compared once with a hand estimate from the extract section of the kit's Magic technology file (poly 48.2 ohm a square, metal1 and metal2 0.125, metal3 and metal4 0.047, a poly contact 152 ohm, a diffusion contact 185 ohm, mcon 9.3, via1 4.5, via2 and via3 3.41 ohm a cut).

| Row | What it holds | tt | Hand estimate | Limit |
|---|---|---|---|---|
| idd_layout | supply current at tt against the schematic's 2.9830 mA | 2.9288 mA (-1.8%) | 2.86 mA (-4.0%), reference side left out | within 3% |
| m1_rg | Re(1/Y11) at rfin with M1's drain shorted, 2.44 GHz | 5.41 ohm | 5.8 ohm | at most 10 ohm |
| m1_rs | M1's series source resistance to src, extracted less the schematic's | 0.94 ohm | 0.70 ohm | at most 1.0 ohm |
| rfin_rfout_ff | extracted coupling capacitance from rfin to rfout | 0.005 fF | under 0.1 fF | at most 2 fF |
| rfin_node_ff | extracted coupling capacitance from rfin to the cascode node | 19.3 fF | 17 fF | reported only |

The bench `benches/m1.sp` measures both M1 rows on the core at its own bias with the source port grounded. For m1_rg it drives rfin and the far end of R2 with the same AC voltage, so that R2's 40 kohm does not count, and shorts the cascode node for AC. For m1_rs it compares the source port's current with bare kit devices of M1's fingers at the same gate and drain voltages, as the gallery does. `tests/benches/test_m1_bench.py` holds both figures to resistors added to the schematic: 0.95 ohm and 1.05 ohm in the source read on their own side of the 1.0 ohm limit, 5 ohm in the gate adds 5.0 ohm to m1_rg, and a netlist without the net node prints no figure, so the row fails.

The gate estimate adds the poly of each finger, taken as 1.14 um of 0.15 um poly from the middle of the channel to each strap, 366 ohm an end, or 1.76 ohm for 104 fingers on both ends, the two straps' 262 poly contacts (0.58 ohm), the two 1 um metal1 buses of 46 um fed from one end (about a third of 5.8 ohm each, 0.96 ohm for the pair), the link's 8 via1 and 3 via2 cuts (1.7 ohm) and the 14.5 um metal3 route from the port (0.34 ohm). That is 5.3 ohm of gate network, against 5.7 ohm that a DC solution of the extracted resistors gives. Magic's own finger term is larger, 538 ohm an end, which a longer path than the half channel would explain, and the straps, buses and link make up the difference the other way. The row adds the model's own 0.25 ohm (the schematic's figure) and about a quarter of the layout's source resistance, which the shorted drain's capacitance shrinks in Re(1/Y11) (0.23 ohm for 0.95 ohm in the bench test).

The source estimate adds M1's 318 diffusion contacts in 53 source columns of six at 185 ohm a cut (0.58 ohm), the mcon, via1 and metal2 strips down to the source bar (0.07 ohm), the metal3 over the bar, fed from its middle (0.1 ohm), and the src route of about 45 um, 4 um wide with metal4 over most of it (0.32 ohm), 1.07 ohm in all, less the 0.37 ohm that the schematic's nrs already gives. The extraction reads 1.31 ohm for the core against the same 0.37 ohm, so the estimate leaves out about a quarter, most likely the spread from the contacts into the diffusion.

The current estimate takes two effects of the layout. RF's path reads 5.9 ohm more than RF itself in the extraction, 1.6 ohm from vdd and 4.3 ohm on the vload side, of which 1.0 ohm and 3.5 ohm lie in the last step from each head's metal to the resistor's terminal (why the two heads differ has not been studied). At 2.93 mA that lowers vload by 17 mV and the reference current through R1, which sees about 0.68 V, by 2.5%. M1's source carries the bar and route that M3's does not, about 0.42 ohm, which costs 1.2 mV of gate drive or 1.5% at a gm/ID of 12.4. Both give -4.0%. The extracted core loses only 1.8%. On the earlier core with R1 a res_xhigh_po it lost 1.6%, and its reference node stood 2.7 mV higher than on the schematic, which the estimate does not cover, so the row catches a lost mirror or a doubled supply path but not the last percent.

The coupling bench `benches/coupling.py` sums the extracted capacitors between the pieces of two nets. From rfin to the cascode node nearly all of the capacitance lies where M1's drain meets its own gate. The hand estimate was worked out term by term for the first layout's 40 fingers of 4 um (7.7 fF against 8.7 fF extracted) and is scaled here to the new row. The 52 metal2 drain strips cross the 1 um metal1 top gate bus (overlap and fringe, 6.3 fF), the metal2 drain bar starts 0.14 um past that bus (2.7 fF), the edges of the drain's local interconnect, metal1 and metal2 columns face the gates along 208 um of fingers (3.1 fF), and the ends of the metal1 strips and local interconnect columns face the gate buses and straps across 0.16 um (4.4 fF), with 0.3 fF of fringe from the straps to the drain diffusion. From rfin to rfout you see almost nothing, because the nearest rfout shapes, M2's drain fingers, stand 3 um above M1's top gate bus with the cascode node's bars between them, and the two metal3 routes leave the core on opposite sides.

### LEF view

`make layout` writes the core's LEF to `build/sky130/lef/lna_core.lef` with Magic's `lef write -pinonly`. Each port is a PIN of one metal3 rectangle, the square under its label, and every other piece of metal, the rest of each port's net included, lies under OBS on li1 and metal1 to metal4. SIZE is the core's bounding box. Magic's `-toplayer` would put rfout, vload and vdd on metal4, and `-hide` would stretch each PIN over the whole metal3 of its net, so neither is used. The gallery cells keep Magic's plain LEF, with each net a PIN on all its layers, because their labels mark a single contact of a bar or ring.

The committed copy is `lef/lna_core_sky130.lef`. `signoff run signoff/lna_core_sky130.toml` judges the built LEF in its lef check, and its rebuilt check fails when the committed copy differs from the one just built, so after a change to the layout you copy the built file over the committed one. `tests/rules/test_core_lef.py` reads the committed copy and checks the six PINs, their layers, sizes and edges, the OBS layers, and SIZE against the built GDS, which `tests/run` draws first.

## Ring and tub rule

The ring and tub rule checks that each MOSFET is enclosed by its guard rings. It reads a GDS file with KLayout, flattens the top cell, and takes every gate (poly over diffusion that is not tap) as one MOSFET. You run it as `$PYTHON_EXE rules/ring_tub.py --kit sky130 --gds FILE.gds --top CELL`.

Each gate must lie wholly inside the hole of a closed p-tap ring, where p-tap is tap under p+ implant and outside n-well. When you add `--dnw`, each gate must also lie wholly over deep n-well and inside the hole of a closed n-well ring, and the tub must be closed, with the whole hole of that n-well ring over deep n-well, so that the p-well inside meets no substrate. A ring counts only when its merged shape encloses a hole, so a gap of a single grid step, or sides that touch only at a corner, leave the ring open. Deep n-well cut back to a margin around the gates, or stopping one grid step inside the ring's inner edge, leaves the tub open.

For each gate that breaks a condition, the rule prints one line with the gate's centre and box in um and the condition that failed, and it exits non-zero. It also fails, with a message, when the GDS file is missing or unreadable, the top cell is absent, the kit is unknown, or the layout holds no MOSFET. Only `sky130` is known at present, and the layers of each kit sit in one table at the top of the script.

## Faults

The gallery and SKY130 core configurations plant seven faults of the specification in a copy of the project, three in the gallery and four in the core's layout and build. Each patch under `tests/faults/` begins by saying that it is a deliberate test bug.

| Fault | Patch | Must fail |
|---|---|---|
| ring deleted | `ring_deleted.patch` | `make ringcheck`, on every gallery cell |
| deep n-well dropped | `dnw_dropped.patch` | `make ringcheck`, on `ring_dnw` |
| kit `nokit` | `nokit.patch` | `make layout`, with an error that names nokit |
| SKY130 core guard ring deleted | `sky130_core_guard_ring_deleted.patch` | `make ringcheck`, on `lna_core` |
| SKY130 core deep n-well dropped | `sky130_core_dnw_dropped.patch` | `make ringcheck`, on `lna_core` |
| SKY130 core CG gate shorted to its source in the layout | `sky130_core_cg_gate_short.patch` | `lvs` |
| SKY130 core kit `nokit` | `sky130_core_nokit.patch` | `make layout`, with an error that names nokit |

Each core configuration plants more faults of the specification. On SKY130 they act on the sizing file, the schematic and the layout, and are judged on the extracted core. On SG13G2 they act on the schematic until that core has a layout. The halved CS fingers carry three entries on SKY130 and two on SG13G2, because the GA row alone catches them only at ss (design review, findings 18 and 22).

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| SKY130 CS fingers halved | `sky130_cs_fingers_halved.patch` | `spec:ga` | caught at ss only, 9.16 dB against 10 dB (13.82 dB at ff) |
| SKY130 CS fingers halved, judged on the datasheet's gain | `sky130_cs_fingers_halved.patch` | `spec:ga_datasheet` | caught, 9.16 to 13.82 dB against 15.0 dB |
| SKY130 CS fingers halved, judged on the match | `sky130_cs_fingers_halved.patch` | `spec:s11` | caught, -0.95 to -0.61 dB |
| SKY130 decap removed | `sky130_decap_removed.patch` | `spec:psrr_2g44` | caught, 12.62 dB at ff |
| SG13G2 CS fingers halved | `ihp_cs_fingers_halved.patch` | `spec:ga` | caught at ss only, 8.83 dB |
| SG13G2 CS fingers halved, judged on the match | `ihp_cs_fingers_halved.patch` | `spec:s11` | caught, -1.50 to -0.82 dB |
| SG13G2 decap removed | `ihp_decap_removed.patch` | `spec:psrr_2g44` | caught, 7.18 dB at ss |

## Tests and CI

`make test` runs `tests/run`. It runs the tcltest files in `tests/tcl/` inside Magic (option handling, the upper limits and number forms, the geometry of every command, the generated schematics, and the users' command lines, each in a fresh Magic session of its kit whose exit status is checked), the tcltest files in `tests/sizing/` in tclsh (the method library against hand calculations, the constant fit, the Touchstone reader, the sweeps, the maps, the chosen point, the sizing file reader, the bias check and the agreement check), the tcltest files in `tests/benches/` in tclsh (both core schematics against their sizing files and the saturation margin check), and the pytest files in `tests/rules/`, `tests/sizing/` and `tests/benches/` (among them the noise method on a resistive pad, the sp figures against scikit-rf, the rejection against a hand calculation, the matching generator, the M1 bench against resistors added to the schematic, the coupling bench, the core's LEF and the SG13G2 device model), and the pytest files in `tests/studies/` (the linear resistor copy against the kit model, the noise budget's grouping, the halved-fingers study's reading of its figures, and the decap's ESR and net capacitance against hand values). A Magic that exits with a nonzero status, as on a crash, counts as a failure. It then prints the total.

`.ci/run` installs what it uses, runs `make test`, runs `make sizing` on both kits and fails when a regenerated constant or sizing file differs from the committed one, builds every layout and netlist, types out both core schematics and their matching includes again (the SKY130 one from the extracted core) and fails when one differs from the committed file, runs `make margins` on both kits, runs `make resnoise` and `make noisebudget` on SKY130, runs the ring and tub rule, runs `signoff run` on every configuration in `signoff/` side by side, and prints `signoff/pending`. It fails when any of these fail. The stage times of one run are kept in `doc/ci_times.rst`.

## Further reading

| Document | Subject |
|---|---|
| `doc/method.rst` | the sizing method: sweeps, ACM constants of both kits, the Tcl library and its differences from the printed equations |
| `doc/sizing.rst` | the bias network over the corners, the maps, the chosen points of both kits and their agreement with ngspice |
| `doc/benches.rst` | the core schematic, its benches and matching networks, the noise method, every binding row after extraction and on the schematic with its margin, the noise budget and the resistor noise study |
| `doc/design_review.rst` | the findings of the design review, with the test or run that covers each |
| `doc/ci_times.rst` | stage times of one CI run |
| `signoff/pending` | every open item with its reason |
