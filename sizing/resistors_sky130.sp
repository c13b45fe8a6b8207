SKY130 resistor kinds of the LNA core

* Kit and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* Test voltage
* A small drop keeps the voltage coefficient of res_xhigh_po out of the fit.
.param drop = 0.1

* Kind bias: res_xhigh_po at 1.41 um for RB1 and RB2, lengths in um
vx1 x1 0 dc {drop}
xx1 x1 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=2
vx2 x2 0 dc {drop}
xx2 x2 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=10
vx3 x3 0 dc {drop}
xx3 x3 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=40

* Kind reference: res_high_po at 0.69 um for R1, which sets the reference current
* The kit writes res_high_po as plain resistors, so its temperature coefficient
* holds in simulation, and it is positive, against the falling VGS of M3.
vr1 r1 0 dc {drop}
xr1 r1 0 0 sky130_fd_pr__res_high_po w=0.69 l=2
vr2 r2 0 dc {drop}
xr2 r2 0 0 sky130_fd_pr__res_high_po w=0.69 l=8
vr3 r3 0 dc {drop}
xr3 r3 0 0 sky130_fd_pr__res_high_po w=0.69 l=32

* Kind gate: res_xhigh_po at 0.35 um for R2, the M1 gate feed, which carries no DC
vg1 g1 0 dc {drop}
xg1 g1 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=1
vg2 g2 0 dc {drop}
xg2 g2 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=4
vg3 g3 0 dc {drop}
xg3 g3 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=16

* Kind load: res_xhigh_po at 5.73 um for RD
vd1 d1 0 dc {drop}
xd1 d1 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=1
vd2 d2 0 dc {drop}
xd2 d2 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=4
vd3 d3 0 dc {drop}
xd3 d3 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=16

* Kind supply: res_high_po at 5.73 um for RF, which carries the whole supply current
* Its model holds the contacted heads, so the schematic simulates what the
* layout extracts.
vf1 f1 0 dc {drop}
xf1 f1 0 0 sky130_fd_pr__res_high_po w=5.73 l=0.51
vf2 f2 0 dc {drop}
xf2 f2 0 0 sky130_fd_pr__res_high_po w=5.73 l=2
vf3 f3 0 dc {drop}
xf3 f3 0 0 sky130_fd_pr__res_high_po w=5.73 l=8

.control
set num_threads=1
op

* Table header
echo "# SKY130 resistor kinds, tt, 27 C, 0.1 V across each" > resistors.txt
echo "# written by sizing/resistors_sky130.sp; width and length in m, resistance in ohm" >> resistors.txt
echo "kind model width length ohms" >> resistors.txt

* Write one row for each resistor
* The kit takes widths and lengths in um, the table holds metres.
let drop = 0.1
let ohms = drop / (-i(vx1))
echo "bias sky130_fd_pr__res_xhigh_po 1.41e-6 2e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vx2))
echo "bias sky130_fd_pr__res_xhigh_po 1.41e-6 10e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vx3))
echo "bias sky130_fd_pr__res_xhigh_po 1.41e-6 40e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vr1))
echo "reference sky130_fd_pr__res_high_po 0.69e-6 2e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vr2))
echo "reference sky130_fd_pr__res_high_po 0.69e-6 8e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vr3))
echo "reference sky130_fd_pr__res_high_po 0.69e-6 32e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vg1))
echo "gate sky130_fd_pr__res_xhigh_po 0.35e-6 1e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vg2))
echo "gate sky130_fd_pr__res_xhigh_po 0.35e-6 4e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vg3))
echo "gate sky130_fd_pr__res_xhigh_po 0.35e-6 16e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vd1))
echo "load sky130_fd_pr__res_xhigh_po 5.73e-6 1e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vd2))
echo "load sky130_fd_pr__res_xhigh_po 5.73e-6 4e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vd3))
echo "load sky130_fd_pr__res_xhigh_po 5.73e-6 16e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vf1))
echo "supply sky130_fd_pr__res_high_po 5.73e-6 0.51e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vf2))
echo "supply sky130_fd_pr__res_high_po 5.73e-6 2e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vf3))
echo "supply sky130_fd_pr__res_high_po 5.73e-6 8e-6 $&ohms" >> resistors.txt
echo "resistors: sky130 wrote 15 rows"
.endc
.end
