# Trial sizing of the SG13G2 LNA core
# Test input in the form that sizing/choose.tcl writes, with rounded values.

kit ihp
frequency 2.44e9
supply 1.2
temperature 27

# Transistors
m1 {model sg13_lv_nmos finger_width 4e-06 length 1.3e-07 fingers 48}
m2 {model sg13_lv_nmos finger_width 4e-06 length 1.3e-07 fingers 32}
m3 {model sg13_lv_nmos finger_width 4e-06 length 1.3e-07 fingers 2}

# Resistors
r1 {model rppd width 1e-06 length 1.685e-05 ohms 4400}
r2 {model rppd width 1e-06 length 3.865e-05 ohms 10000}
rf {model rppd width 2e-05 length 2.04e-06 ohms 30}
rb1 {model rppd width 1e-06 length 1.432e-05 ohms 3750}
rb2 {model rppd width 1e-06 length 9.217e-05 ohms 23750}
rd {model rppd width 2e-06 length 4.372e-06 ohms 600}

# Capacitors
cf {model cap_cmim width 30e-06 length 30e-06 count 30 farads 40e-12}
cg {model cap_cmim width 30e-06 length 30e-06 count 2 farads 2e-12}

# Bias at tt
bias {idd 2.77e-3 m1_current 2.60e-3 reference_current 1.27e-4 divider_current 4.1e-5 m1_gate 0.561 m2_gate 0.965 node 0.355 vload 1.117 m1_gm_id 12.0 m2_gm_id 11.0}

# Bench elements outside the core
bench {l1 0.5e-9}

# Figures of the method, for reference only
method {tt {ga_db 14.0 nf_db 1.5 k 3.0} ss {ga_db 12.0 nf_db 1.9 current 1.78e-3} input_impedance {20.0 -150.0} output_impedance {400.0 -300.0}}
