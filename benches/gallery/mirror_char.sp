mirror characterisation bench, mirror_core

* Force the reference current into the diode
* 139.2 uA into the 2 reference fingers sets the 40 output fingers at the
* core's M1 current of 2.785 mA (m1_current in sizing/lna_sky130.tcl) times
* 2/40. The gate port joins the reference drain.
iref 0 dref dc 139.2u
xdut dref dout dref 0 0 mirror_core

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
let iref_ua = 139.2
let iout_ua = i(vsense) * 1e6
let vgs_v = v(dref)
print iout_ua
print vgs_v

* Refer the output current to the ratio 2:40
let ratio_error_pct = 100 * ((iout_ua / iref_ua) / (40 / 2) - 1)
print ratio_error_pct
.endc

.end
