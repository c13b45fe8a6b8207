rfmos characterisation bench, rfmos_nf24_both

* Bias the device as an LNA input
* VGS = 0.8 V sets the 24 fingers of 4 um x 0.15 um at gm/ID of about 12 /V
* (moderate inversion, about 1.7 mA at tt), and VDS = 0.9 V.
vgate g 0 dc 0.8 ac 1
vdrain d 0 dc 0.9
xdut d g 0 0 rfmos_nf24_both

* Bias two bare kit devices as the extraction writes the fingers
* They carry no nrs or nrd, like the extracted fingers, so that only the
* layout's own resistance tells them apart. The second has its source raised
* by 1 mV, which gives the fall of the current with the source voltage,
* gm + gmb + gds.
vgate_reference g_reference 0 dc 0.8
vdrain_reference d_reference 0 dc 0.9
xreference d_reference g_reference 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28 mult=24 m=24
vsource_raised s_raised 0 dc 1m
vdrain_raised d_raised 0 dc 0.9
xraised d_raised g_reference s_raised 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28 mult=24 m=24

.control
set num_threads=1

* Measure the drain current
op
let id_ua = -i(vdrain) * 1e6
print id_ua

* Refer the current drop to a series source resistance
* rs_ohm is the resistance that, in series with the source of the bare
* device, lowers its current to that of the cell. It takes in the drop on the
* drain side too, which moves the current by gds only.
let id_cell = -i(vdrain)
let id_reference = -i(vdrain_reference)
let source_slope = (id_reference + i(vdrain_raised)) / 1m
let rs_ohm = (id_reference - id_cell) / (source_slope * id_cell)
print rs_ohm

* Find where the current gain falls to 1
* The drain source shorts the drain for AC, so the ratio of the two source
* currents is the short-circuit current gain.
ac dec 50 100meg 1t
let current_gain = mag(i(vdrain) / i(vgate))
meas ac ft_hz when current_gain=1 fall=1
let ft_ghz = ft_hz / 1e9
print ft_ghz

* Take the gate resistance as Re(1/Y11) with the drain shorted
ac lin 3 2.43g 2.45g
let gate_resistance = real(-1 / i(vgate))
meas ac rg_ohm find gate_resistance at=2.44g
.endc

.end
