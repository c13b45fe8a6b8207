sp bench of the LNA core

* Supply
vsupply vdd 0 dc {vdd}

* Core
xdut rfin src rfout vload vdd 0 lna_core

* Input port and network
* The series capacitor faces the port, and the shunt inductor returns to
* ground through an ideal DC block so that the M1 gate keeps its bias.
vport1 port_in 0 dc 0 ac 1 portnum 1 z0 50
cin port_in rfin {cin}
lin rfin block {lin}
cblock block 0 {cblock}

* Degeneration and load inductors
ls src 0 {ls}
ld rfout vload {ld}

* Output network and port
cout rfout port_out {cout}
vport2 port_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* Check the M1 gate
op
let vg1_v = v(rfin)
print vg1_v

* Measure gain and match at 2.44 GHz
sp lin 1 2.44g 2.44g
let ga = mag(s_2_1)^2 / (1 - mag(s_2_2)^2)
let ga_db = 10 * log10(real(ga))
let s11_db = 20 * log10(real(mag(s_1_1)))
let s12_db = 20 * log10(real(mag(s_1_2)))
let s21_db = 20 * log10(real(mag(s_2_1)))
let s22_db = 20 * log10(real(mag(s_2_2)))
print ga_db
print s11_db
print s12_db
print s21_db
print s22_db

* Find the least K and the largest delta over the band
* K is written with 1 - |S11|^2 and 1 - |S22|^2 as factors, which keeps its
* digits near the transmission zero that the input network puts at about
* 330 MHz. The textbook form cancels there and read 0 at one point.
sp dec 100 100meg 10g
let loop = s_1_2 * s_2_1
let delta = s_1_1 * s_2_2 - loop
let k = ((1 - mag(s_1_1)^2) * (1 - mag(s_2_2)^2) + mag(loop)^2 - 2 * real(s_1_1 * s_2_2 * conj(loop))) / (2 * mag(loop))
let k_min = vecmin(real(k))
let delta_max = vecmax(real(mag(delta)))
print k_min
print delta_max
.endc

.end
