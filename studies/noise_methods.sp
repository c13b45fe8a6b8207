Noise figure by .noise and by .sp on one BSIM4 stage

* Two equal common-source stages of a generic BSIM4 device, one with the
* plain thermal noise model (tnoimod=0) and one with the holistic model
* (tnoimod=1) that the SKY130 nfet_01v8 uses. Only the transistor is noisy.
* The stage has no match, so its noise figure is high. What matters is the
* difference of the two methods, as in the nf_xcheck row.
.model plain nmos level=54 version=4.8 tnoimod=0 toxe=4e-9
.model holistic nmos level=54 version=4.8 tnoimod=1 toxe=4e-9

* Supply, bias and thermometer
vdd vdd 0 dc 1.8
vbias bias 0 dc 0.8
bthermometer thermometer 0 v=temper

* Stages for .noise
vsource0 source0 0 dc 0 ac 1
rsource0 source0 in0 50 noisy=0
cin0 in0 gate0 10p
rfeed0 gate0 bias 10k noisy=0
m0 drain0 gate0 0 0 plain w=100u l=0.15u
rdrain0 vdd drain0 300 noisy=0
cout0 drain0 out0 10p
rload0 out0 0 50 noisy=0

vsource1 source1 0 dc 0 ac 1
rsource1 source1 in1 50 noisy=0
cin1 in1 gate1 10p
rfeed1 gate1 bias 10k noisy=0
m1 drain1 gate1 0 0 holistic w=100u l=0.15u
rdrain1 vdd drain1 300 noisy=0
cout1 drain1 out1 10p
rload1 out1 0 50 noisy=0

* Stages for .sp, one at a time between the ports
vport1 port_in 0 dc 0 ac 1 portnum 1 z0 50
cin_sp port_in sp_gate 10p
rfeed_sp sp_gate bias 10k noisy=0
msp sp_drain sp_gate 0 0 plain w=100u l=0.15u
rdrain_sp vdd sp_drain 300 noisy=0
cout_sp sp_drain port_out 10p
vport2 port_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
op
let kelvin = v(thermometer) + 273.15

* Take .noise of both stages
noise v(out0) vsource0 lin 1 2.44g 2.44g
setplot noise1
let nf_db = 10 * log10(real(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)))
echo "noise_methods: tnoimod=0, .noise $&nf_db dB"
noise v(out1) vsource1 lin 1 2.44g 2.44g
setplot noise2
let nf_db = 10 * log10(real(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)))
echo "noise_methods: tnoimod=1, .noise $&nf_db dB"

* Take .sp of the stage with each model
* The .sp figure is referred to the simulation temperature, as in the
* noise bench.
sp lin 1 2.44g 2.44g 1
let nf_db = 10 * log10(1 + (10^(real(nf) / 10) - 1) * op1.kelvin / 290)
echo "noise_methods: tnoimod=0, .sp $&nf_db dB"
altermod plain tnoimod=1
sp lin 1 2.44g 2.44g 1
let nf_db = 10 * log10(1 + (10^(real(nf) / 10) - 1) * op1.kelvin / 290)
echo "noise_methods: tnoimod=1, .sp $&nf_db dB"
.endc
.end
