SG13G2 resistor kinds of the LNA core

* Kit and corner
.lib cornerRES.lib res_typ
.temp 27

* Test voltage
.param drop = 0.1

* Kind bias: rppd at 1 um for R1, R2, RB1 and RB2
vx1 x1 0 dc {drop}
xx1 x1 0 0 rppd w=1e-6 l=2e-6 b=0
vx2 x2 0 dc {drop}
xx2 x2 0 0 rppd w=1e-6 l=10e-6 b=0
vx3 x3 0 dc {drop}
xx3 x3 0 0 rppd w=1e-6 l=40e-6 b=0

* Kind load: rppd at 2 um for RD
vd1 d1 0 dc {drop}
xd1 d1 0 0 rppd w=2e-6 l=1e-6 b=0
vd2 d2 0 dc {drop}
xd2 d2 0 0 rppd w=2e-6 l=4e-6 b=0
vd3 d3 0 dc {drop}
xd3 d3 0 0 rppd w=2e-6 l=16e-6 b=0

* Kind supply: rppd at 20 um for RF, which carries the whole supply current
vf1 f1 0 dc {drop}
xf1 f1 0 0 rppd w=20e-6 l=1e-6 b=0
vf2 f2 0 dc {drop}
xf2 f2 0 0 rppd w=20e-6 l=2e-6 b=0
vf3 f3 0 dc {drop}
xf3 f3 0 0 rppd w=20e-6 l=5e-6 b=0

.control
set num_threads=1
op

* Table header
echo "# SG13G2 resistor kinds, tt, 27 C, 0.1 V across each" > resistors.txt
echo "# written by sizing/resistors_ihp.sp; width and length in m, resistance in ohm" >> resistors.txt
echo "kind model width length ohms" >> resistors.txt

* Write one row for each resistor
let drop = 0.1
let ohms = drop / (-i(vx1))
echo "bias rppd 1e-6 2e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vx2))
echo "bias rppd 1e-6 10e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vx3))
echo "bias rppd 1e-6 40e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vd1))
echo "load rppd 2e-6 1e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vd2))
echo "load rppd 2e-6 4e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vd3))
echo "load rppd 2e-6 16e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vf1))
echo "supply rppd 20e-6 1e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vf2))
echo "supply rppd 20e-6 2e-6 $&ohms" >> resistors.txt
let ohms = drop / (-i(vf3))
echo "supply rppd 20e-6 5e-6 $&ohms" >> resistors.txt
echo "resistors: ihp wrote 9 rows"
.endc
.end
