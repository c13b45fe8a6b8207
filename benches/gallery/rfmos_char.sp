rfmos characterisation bench

* Bias the device as an LNA input
* VGS = 0.8 V sets the 24 fingers of 4 um x 0.15 um at gm/ID of about 12 /V
* (moderate inversion, about 1.7 mA at tt), and VDS = 0.9 V.
vgate g 0 dc 0.8 ac 1
vdrain d 0 dc 0.9
xdut d g 0 0 rfmos_nf24_one

.control
set num_threads=1

* Measure the drain current
op
let id_ua = -i(vdrain) * 1e6
print id_ua

* Find where the current gain falls to 1
* The drain source shorts the drain for AC, so the ratio of the two source
* currents is the short-circuit current gain.
ac dec 50 100meg 1t
let current_gain = mag(i(vdrain) / i(vgate))
meas ac ft_hz when current_gain=1 fall=1
let ft_ghz = ft_hz / 1e9
print ft_ghz
.endc

.end
