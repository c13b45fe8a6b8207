op bench of the LNA core

* Supply
vsupply vdd 0 dc {vdd}

* Core
xdut rfin src rfout vload vdd 0 lna_core

* Input network
* The series capacitor faces the port, and the shunt inductor returns to
* ground through an ideal DC block so that the M1 gate keeps its bias.
rsource port_in 0 50
cin port_in rfin {cin}
lin rfin block {lin}
cblock block 0 {cblock}

* Degeneration and load inductors
ls src 0 {ls}
ld rfout vload {ld}

* Output network
cout rfout port_out {cout}
rload port_out 0 50

.control
set num_threads=1

* Measure the supply current and the M1 gate
op
let idd_ma = abs(i(vsupply)) * 1e3
let vg1_v = v(rfin)
print idd_ma
print vg1_v
.endc

.end
