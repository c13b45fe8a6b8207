psrr bench of the LNA core

* Supply and ripple
* The ripple source sits between the one supply source and the vdd pin with
* no impedance, because the digital logic shares the rail.
vsupply supply 0 dc {vdd}
vripple supply vdd dc 0 ac 1

* Core
xdut rfin src rfout vload vdd 0 lna_core

* Input network, terminated in 50 ohm
rsource port_in 0 50
cin port_in rfin {cin}
lin rfin block {lin}
cblock block 0 {cblock}

* Degeneration and load inductors
ls src 0 {ls}
ld rfout vload {ld}

* Output network and load
cout rfout port_out {cout}
rload port_out 0 50

.control
set num_threads=1

* Check the M1 gate
op
let vg1_v = v(rfin)
print vg1_v

* Take the ripple over the voltage across the load
ac lin 1 100meg 100meg
let rej_100m_db = -20 * log10(real(mag(v(port_out))))
print rej_100m_db
ac lin 1 2.44g 2.44g
let rej_2g44_db = -20 * log10(real(mag(v(port_out))))
print rej_2g44_db
.endc

.end
