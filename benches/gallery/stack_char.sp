stack characterisation bench, stack_core

* Bias the cascode at the core's operating point
* CS gate 0.81331 V, CG gate 1.3853 V and drain 1.494 V, the m1_gate, m2_gate
* and vload of sizing/lna_sky130.tcl at tt, with source and body at 0. With
* every terminal held, the extracted stack differs from its schematic only by
* its wiring and contacts.
vgate_cs g1 0 dc 0.81331
vgate_cg g2 0 dc 1.3853
vdrain d 0 dc 1.494
xdut d g2 x g1 0 0 stack_core

.control
set num_threads=1

* Measure the drain current and the cascode node
op
let id_ua = -i(vdrain) * 1e6
let x_v = v(x)
print id_ua
print x_v
.endc

.end
