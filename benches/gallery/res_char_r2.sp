res characterisation bench, res_r2

* Hold 0.1 V across the resistor
* The small voltage keeps the body out of its voltage coefficient, and the
* substrate sits at minus.
vplus plus 0 dc 0.1
xdut plus 0 0 res_r2

.control
set num_threads=1

* Refer the current to the voltage
op
let r_ohm = 0.1 / -i(vplus)
print r_ohm
.endc

.end
