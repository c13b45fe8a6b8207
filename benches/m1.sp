M1 gate and source resistance bench of the LNA core

* Supply
vsupply vdd 0 dc {vdd}

* Core at its own bias
* The source port is grounded, and the load inductor keeps M2 in saturation,
* so that the source port carries M1's current alone.
xdut rfin src rfout vload vdd 0 lna_core
vsource src 0 dc 0
lload rfout vload {ld}

* Short M1's drain for AC
cnode xdut.node 0 1

* Drive rfin and R2's far end alike
* The reference node gets the same 1 V of AC as rfin, so that no AC current
* flows in R2 and Y11 holds M1's input alone. Both drives reach the core
* through 1 F, which leaves the core's own DC bias in place.
vinput drive 0 dc 0 ac 1
cinput drive rfin 1
vbootstrap drive_reference 0 dc 0 ac 1
cbootstrap drive_reference xdut.reference 1

* Bare kit devices of M1's fingers
* The first two carry no nrs or nrd, like the extracted fingers, and the
* second has its source raised by 1 mV for the slope gm + gmb + gds. The
* third is M1 as the core schematic writes it, with its nrs and nrd. The
* finger count and width are those of m1 in the sizing file, and the control
* section moves the gate and drain to the core's own M1.
.param m1_fingers=104 m1_width=2
vgate_bare gate_bare 0 dc 0.8
vdrain_bare drain_bare 0 dc 0.45
xbare drain_bare gate_bare 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={m1_width} nf=1
+ ad={0.14*m1_width} as={0.14*m1_width} pd={2*(m1_width+0.14)} ps={2*(m1_width+0.14)} mult={m1_fingers} m={m1_fingers}
vsource_raised source_raised 0 dc 1m
xraised drain_bare gate_bare source_raised 0 sky130_fd_pr__nfet_01v8 l=0.15 w={m1_width} nf=1
+ ad={0.14*m1_width} as={0.14*m1_width} pd={2*(m1_width+0.14)} ps={2*(m1_width+0.14)} mult={m1_fingers} m={m1_fingers}
vdrain_schematic drain_schematic 0 dc 0.45
xschematic drain_schematic gate_bare 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={m1_width} nf=1
+ ad={0.29*m1_width} as={0.29*m1_width} pd={2*(m1_width+0.29)} ps={2*(m1_width+0.29)}
+ nrd={0.29/m1_width} nrs={0.29/m1_width} sa=0 sb=0 sd=0 mult={m1_fingers} m={m1_fingers}

.control
set num_threads=1

* Read the core's bias
op
let gate_v = v(rfin)
let node_v = v(xdut.node)
let reference_drop = abs(v(xdut.reference) - v(rfin))
print gate_v node_v reference_drop

* Refuse a core whose inner nets the bench does not reach
* A net missing from the netlist would stand alone on its 1 F capacitor at
* 0 V, and the figures would be wrong without any error, so none is printed.
if (node_v < 0.2) | (reference_drop > 5m)
  echo "m1: the bench does not reach the cascode node or the reference node of lna_core; no figure is printed"
else

  * Bias the bare devices as the core's M1
  alter vgate_bare dc = $&gate_v
  alter vdrain_bare dc = $&node_v
  alter vdrain_schematic dc = $&node_v
  op
  let id_core = i(vsource)
  let id_bare = -i(vdrain_bare) - i(vsource_raised)
  let id_raised = i(vsource_raised)
  let id_schematic = -i(vdrain_schematic)
  let source_slope = (id_bare - id_raised) / 1m
  print id_core id_bare id_schematic

  * Refer each current drop to a series source resistance
  * As in the gallery, rs is the resistance that, in series with the source
  * of the bare device, lowers its current to the one measured. m1_rs_ohm is
  * what the layout adds to the schematic's own.
  let rs_core = (id_bare - id_core) / (source_slope * id_core)
  let rs_schematic = (id_bare - id_schematic) / (source_slope * id_schematic)
  let m1_rs_ohm = rs_core - rs_schematic
  print rs_core rs_schematic
  print m1_rs_ohm

  * Take the gate resistance as Re(1/Y11) with the drain shorted
  ac lin 3 2.43g 2.45g
  let gate_resistance = real(-1 / i(vinput))
  meas ac m1_rg_ohm find gate_resistance at=2.44g
end
.endc

.end
