* Capacitors outside lna_core, which must not count
.subckt lna_core_ihp rfin src rfout vload vdd vss
C0 rfin rfout 100f
.ends
.subckt lna_core rfin src rfout vload vdd vss
.subckt inner rfin rfout node
C1 rfin rfout 200f
C2 rfin node 300f
.ends inner
X0 rfin rfout node inner
C3 rfin rfout 1f
C4 rfin node 2f
.ends lna_core
.subckt after rfin rfout node
C5 rfin node 400f
.ends
