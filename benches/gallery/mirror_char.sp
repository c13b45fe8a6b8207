mirror characterisation bench, mirror_core

* Force the reference current into the diode
* 138.63 uA into the 4 reference fingers is the core's reference current
* (reference_current in sizing/lna_sky130.tcl), so that every finger runs at
* the current density of the core's M3. The gate port joins the reference
* drain.
iref 0 dref dc 138.63u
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
let iref_ua = 138.63
let iout_ua = i(vsense) * 1e6
let vgs_v = v(dref)
print iout_ua
print vgs_v

* Refer the output current to the ratio 4:104
let ratio_error_pct = 100 * ((iout_ua / iref_ua) / (104 / 4) - 1)
print ratio_error_pct
.endc

.end
