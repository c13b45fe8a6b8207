noise bench of the LNA core

* Supply and thermometer
* The B source reads the simulation temperature, which refers the .sp noise
* figure to 290 K.
vsupply vdd 0 dc {vdd}
bthermometer thermometer 0 v=temper

* Core for .noise, with a noiseless source and load
* A resistor's own temp= cannot set the source to 290 K, because ngspice adds
* 27 K to it, so the source is noiseless and F is formed from inoise.
vsource source 0 dc 0 ac 1
rsource source port_in 50 noisy=0
cin port_in rfin {cin}
lin rfin block {lin}
cblock block 0 {cblock}
xdut rfin src rfout vload vdd 0 lna_core
ls src 0 {ls}
ld rfout vload {ld}
cout rfout port_out {cout}
rload port_out 0 50 noisy=0

* Core for .sp, with ports
vport1 sp_port_in 0 dc 0 ac 1 portnum 1 z0 50
cin_sp sp_port_in sp_rfin {cin}
lin_sp sp_rfin sp_block {lin}
cblock_sp sp_block 0 {cblock}
xdut_sp sp_rfin sp_src sp_rfout sp_vload vdd 0 lna_core
ls_sp sp_src 0 {ls}
ld_sp sp_rfout sp_vload {ld}
cout_sp sp_rfout sp_port_out {cout}
vport2 sp_port_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* Take the lower M1 gate of the two copies
op
let vg1_v = (v(rfin) + v(sp_rfin) - abs(v(rfin) - v(sp_rfin))) / 2
let kelvin = v(thermometer) + 273.15
print vg1_v

* Form F from the input-referred noise
noise v(port_out) vsource lin 1 2.44g 2.44g
setplot noise1
let factor = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_db = 10 * log10(real(factor))
print nf_db

* Refer the .sp noise figure to 290 K
sp lin 1 2.44g 2.44g 1
let factor_sim = 10^(real(nf) / 10)
let factor_290 = 1 + (factor_sim - 1) * op1.kelvin / 290
let nf_sp_db = 10 * log10(factor_290)
let nf_diff_db = abs(nf_sp_db - noise1.nf_db)
print nf_sp_db
print nf_diff_db
.endc

.end
