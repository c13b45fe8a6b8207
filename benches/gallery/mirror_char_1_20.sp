mirror characterisation bench, mirror_1_20

* Force the reference current into the diode
* 34.6575 uA into the one reference finger gives every finger the current
* density of mirror_core (138.63 uA into 4 fingers), so that the two mirrors
* compare at one bias and the 20 output fingers carry 693.15 uA. The gate
* port joins the reference drain.
iref 0 dref dc 34.6575u
xdut dref dout dref 0 0 mirror_1_20

* Hold the output drain at the reference drain voltage
* The output then sees the same VDS as the reference, so that the figure is
* the systematic ratio and not the output conductance. The zero-volt source
* reads the output current.
efollow dout_held 0 dref 0 1
vsense dout_held dout dc 0

.control
set num_threads=1

* Measure the currents and the diode voltage
op
let iref_ua = 34.6575
let iout_ua = i(vsense) * 1e6
let vgs_v = v(dref)
print iout_ua
print vgs_v

* Refer the output current to the ratio 1:20
let ratio_error_pct = 100 * ((iout_ua / iref_ua) / (20 / 1) - 1)
print ratio_error_pct
.endc

.end
