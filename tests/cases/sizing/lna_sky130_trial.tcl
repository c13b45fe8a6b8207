# Trial sizing of the SKY130 LNA core
# Test input in the form that sizing/choose.tcl writes, with rounded values.

kit sky130
frequency 2.44e9
supply 1.8
temperature 27

# Transistors
m1 {model sky130_fd_pr__nfet_01v8 finger_width 4e-06 length 1.5e-07 fingers 48}
m2 {model sky130_fd_pr__nfet_01v8 finger_width 4e-06 length 1.5e-07 fingers 32}
m3 {model sky130_fd_pr__nfet_01v8 finger_width 4e-06 length 1.5e-07 fingers 2}

# Resistors
r1 {model sky130_fd_pr__res_xhigh_po width 1.41e-06 length 5.0e-06 ohms 7700}
r2 {model sky130_fd_pr__res_xhigh_po width 1.41e-06 length 6.6e-06 ohms 10000}
rf {model sky130_fd_pr__res_generic_po width 5e-06 length 3.0e-06 ohms 30}
rb1 {model sky130_fd_pr__res_xhigh_po width 1.41e-06 length 12e-06 ohms 18000}
rb2 {model sky130_fd_pr__res_xhigh_po width 1.41e-06 length 15e-06 ohms 22000}
rd {model sky130_fd_pr__res_xhigh_po width 5.73e-06 length 1.7e-06 ohms 600}

# Capacitors
cf {model sky130_fd_pr__cap_mim_m3_1 width 30e-06 length 30e-06 count 22 farads 40e-12}
cg {model sky130_fd_pr__cap_mim_m3_1 width 30e-06 length 30e-06 count 1 farads 2e-12}

# Bias at tt
bias {idd 3.0e-3 m1_current 2.84e-3 reference_current 1.18e-4 divider_current 4.3e-5 m1_gate 0.783 m2_gate 1.25 node 0.45 vload 1.71 m1_gm_id 12.8 m2_gm_id 11.1}

# Bench elements outside the core
bench {l1 0.5e-9}

# Figures of the method, for reference only
method {tt {ga_db 14.45 nf_db 1.44 k 3.55} ss {ga_db 12.08 nf_db 1.84 current 1.82e-3} input_impedance {20.0 -150.0} output_impedance {400.0 -300.0}}
