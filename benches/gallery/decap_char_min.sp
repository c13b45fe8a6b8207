decap characterisation bench, decap_min

* Drive the top plate and hold the bottom plate at ground
* The current through vbottom is the current from plate to plate alone:
* any capacitance from either plate to the substrate carries none of it.
vtop top 0 dc 0 ac 1
vbottom bottom 0 dc 0
xdut top bottom decap_min

.control
set num_threads=1

* Take the capacitance at 10 MHz, where the plate resistance does not show
ac lin 1 10meg 10meg
let c_pf = imag(i(vbottom)) / (2 * pi * real(frequency)) * 1e12
print c_pf
.endc

.end
