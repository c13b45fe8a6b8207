res characterisation bench, res_r1

* Hold 0.1 V across the resistor
* The kit model of res_high_po leaves its voltage coefficient out, so the
* voltage only keeps to that of the other resistor benches. The substrate
* sits at minus.
vplus plus 0 dc 0.1
xdut plus 0 0 res_r1

.control
set num_threads=1

* Refer the current to the voltage
op
let r_ohm = 0.1 / -i(vplus)
print r_ohm
.endc

.end
