* Extracted core with wire resistance, nets split in pieces
.subckt lna_core rfin src rfout vload vdd vss
X0 node__a_83_0t1 rfin__label0xt1 src__label1xt1 vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28
+ as=0.56 ps=4.28 w=4 l=0.15
X1 rfout__label2xt1 gate2 node__a_83_0t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Rw0 rfin rfin__label0xt1 2.5
Rw1 rfin__label0xt1 rfin__label0xn7 1.25
Rw2 rfout rfout__label2xt1 0.5
* rfin to rfout, both terminal orders
Cw0 rfin__label0xt1 rfout__label2xt1 0.3f
Cw1 rfout rfin__label0xn7 0.2f
* rfin to node, both terminal orders, one across two lines
Cw2 rfin__label0xn7 node__a_83_0t1 1.1f
Cw3 node__a_83_0t2
+ rfin 2.2f
CW4 NODE__A_83_0T1 RFIN__LABEL0XT1 4F $ upper case
* other pairs, which must not count
Cw5 rfin__label0xt1 src__label1xt1 7f
Cw6 node__a_83_0t1 rfout__label2xt1 11f
Cw7 rfin__label0xt1 rfin__label0xn7 13f
Cw8 gate2 rfout 17f
.ends lna_core
