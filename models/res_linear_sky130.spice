* Linear SKY130 res_xhigh_po with noise and temperature coefficient

* The kit writes the body of res_xhigh_po as a resistor whose value depends
* on the voltage across it. ngspice turns it into a behavioural element,
* which carries no thermal noise and ignores the tc1 and tc2 of its model.
* This copy takes the kit's figures at zero bias (sheet and head resistance,
* corner spread, mismatch, tc1 and tc2, terminal capacitance) as plain
* resistors, so that both come back. Only the project's own studies use it;
* the signed-off rows keep the kit model.

.subckt lew_res_xhigh_po r0 r1 sub mult=1 w=1 l=1
.param leff = {l-0.0592}
+ weff = {w-0.056+2*sw_polycd}
+ rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}
+ rhead = {rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
+ rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}

* Heads and body
rend1 r0 t1 lew_xhigh_head r = {rhead}
rend2 t2 r1 lew_xhigh_head r = {rhead}
rbody t1 t2 lew_xhigh_body r = {rbody}

* Terminal capacitance
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5

.model lew_xhigh_body r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model lew_xhigh_head r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends lew_res_xhigh_po

* Fixed widths, named as the extracted netlist names them
.subckt lew_res_xhigh_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub lew_res_xhigh_po l=l w=0.35 mult=mult
.ends lew_res_xhigh_po_0p35

.subckt lew_res_xhigh_po_0p69 r0 r1 sub mult=1 l=1
x0 r0 r1 sub lew_res_xhigh_po l=l w=0.69 mult=mult
.ends lew_res_xhigh_po_0p69

.subckt lew_res_xhigh_po_1p41 r0 r1 sub mult=1 l=1
x0 r0 r1 sub lew_res_xhigh_po l=l w=1.41 mult=mult
.ends lew_res_xhigh_po_1p41

.subckt lew_res_xhigh_po_2p85 r0 r1 sub mult=1 l=1
x0 r0 r1 sub lew_res_xhigh_po l=l w=2.85 mult=mult
.ends lew_res_xhigh_po_2p85

.subckt lew_res_xhigh_po_5p73 r0 r1 sub mult=1 l=1
x0 r0 r1 sub lew_res_xhigh_po l=l w=5.73 mult=mult
.ends lew_res_xhigh_po_5p73
