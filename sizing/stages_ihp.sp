Cascode stage S-parameters, SG13G2

* Run in a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2
.lib cornerMOSlv.lib mos_tt

* Fixture values for the Touchstone cross-check, not the design point
* cascode supply in V
.param supply = 1.2
* M1 gate-source voltage in V, about 3 mA at tt
.param vgs1 = 0.645
* M2 gate in V
.param gate2 = 0.95
* finger width in m
.param finger_width = 4u
* fingers in each device
.param fingers = 24
* bias tee inductance in H, open at the sweep frequencies
.param tee_inductance = 10m
* bias tee capacitance in F, short at the sweep frequencies
.param tee_capacitance = 10m

* Keep the bias tee values near 10 mH and 10 mF. From about 0.1 H and 0.1 F
* up, the .sp solution picks up numerical noise of 1e-5 to 1e-4 in S.

* Cascode for the operating point
vsupply supply 0 {supply}
lload supply drain {tee_inductance}
xm2 drain gate2 mid 0 sg13_lv_nmos w={finger_width*fingers} l=0.13u ng={fingers}
xm1 mid gate 0 0 sg13_lv_nmos w={finger_width*fingers} l=0.13u ng={fingers}
vgate gate 0 {vgs1}
vgate2 gate2 0 {gate2}

* The stage bias sources copy the cascode node voltages with unit gain. The
* cascode has no port, so these sources carry no signal in .sp. The two
* stages share only ground, so each 2 x 2 block of the 4-port matrix is the
* matrix of that stage alone.

* CS stage, ports 1 (gate) and 2 (drain)
vcs_in cs_in 0 dc 0 ac 1 portnum 1 z0 50
ccs_in cs_in cs_gate {tee_capacitance}
lcs_gate cs_gate_bias cs_gate {tee_inductance}
ecs_gate cs_gate_bias 0 gate 0 1
xm1s cs_drain cs_gate 0 0 sg13_lv_nmos w={finger_width*fingers} l=0.13u ng={fingers}
lcs_drain cs_drain_bias cs_drain {tee_inductance}
ecs_drain cs_drain_bias 0 mid 0 1
ccs_out cs_drain cs_out {tee_capacitance}
vcs_out cs_out 0 dc 0 ac 0 portnum 2 z0 50

* CG stage, ports 3 (source) and 4 (drain)
vcg_in cg_in 0 dc 0 ac 0 portnum 3 z0 50
ccg_in cg_in cg_source {tee_capacitance}
lcg_source cg_source_bias cg_source {tee_inductance}
ecg_source cg_source_bias 0 mid 0 1
xm2s cg_drain cg_gate cg_source 0 sg13_lv_nmos w={finger_width*fingers} l=0.13u ng={fingers}
ecg_gate cg_gate 0 gate2 0 1
lcg_drain cg_drain_bias cg_drain {tee_inductance}
ecg_drain cg_drain_bias 0 drain 0 1
ccg_out cg_drain cg_out {tee_capacitance}
vcg_out cg_out 0 dc 0 ac 0 portnum 4 z0 50

.csparam Rbase=50

.control
set num_threads=1

* Print the cascode operating point
op
let vgs = v(gate)
let cascode_node = v(mid)
let drain_current = -i(vsupply)
let cs_current = -i(ecs_drain)
let cg_current = -i(ecg_drain)
print vgs cascode_node drain_current cs_current cg_current

* Sweep both stages
sp lin 3 1.22g 3.66g

* Write the CS ports, then the CG ports
* wrs2p writes only ports 1 and 2, so the CG block is copied onto them once
* the CS file is written.
wrs2p cs.s2p
let S_1_1 = S_3_3
let S_1_2 = S_3_4
let S_2_1 = S_4_3
let S_2_2 = S_4_4
wrs2p cg.s2p
.endc
.end
