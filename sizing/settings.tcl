# Design settings of the sizing

# Set the targets and the bias of both kits
# The tt currents come from the bias sweep over the corners and crossings,
# which keeps the fast, hot, high-supply crossing with 3 sigma of mismatch
# under 5 mA. ss_ratio is the budget's ss current over the tt current, and
# the GA and NF targets are the budget's at tt and the specification's at ss.
# The chooser asks margin_db beyond every target, which covers the largest
# S21 error that the agreement check has shown on either kit.
# RF is about 100 ohm on SKY130, where the ss headroom allows it and the
# larger drop narrows the spread of the current. It is 102 ohm there, the
# value of a res_high_po of 5.73 um near its least length, whose model holds
# its contacted heads. SG13G2 keeps 30 ohm for its 1.0 V rail at ss.
# The SKY130 fingers are 2 um wide (the sweep deck's width), since 4 um
# fingers gave M1 10.4 ohm of gate resistance after extraction against the
# budget's 10 ohm. M3 then takes 4 fingers for the reference current of 2.
# On SKY130, R1 is a res_high_po, whose positive temperature coefficient
# holds in simulation. As a res_xhigh_po with its coefficient restored, it
# took the fast, hot, high-supply crossing to 5.13 mA with 3 sigma of
# mismatch. R2 is 40 kohm, because at 10 kohm its restored noise cost 0.20 dB
# of NF at ss after extraction.
dict set settings sky130 {
    supply 1.8
    current 3.0e-3
    ss_ratio 0.65
    ss_temperature 85
    frequency 2.44e9
    ga_tt_db 12.5
    nf_tt_db 2.5
    ga_ss_db 10.0
    nf_ss_db 3.5
    margin_db 0.5
    l1 0.5e-9
    rd 600
    rg 0
    node 0.45
    m3_fingers 4
    m3_vds 0.8
    divider_current 40e-6
    resistors {r2 40000 rf 102}
    resistor_roles {r1 reference r2 gate rf supply rb1 bias rb2 bias rd load}
    cf 20e-12
    cg 2e-12
    mim_model sky130_fd_pr__cap_mim_m3_1
    mim_density 2.0e-3
    mim_side 30e-6
}
dict set settings ihp {
    supply 1.2
    current 2.8e-3
    ss_ratio 0.65
    ss_temperature 85
    frequency 2.44e9
    ga_tt_db 12.5
    nf_tt_db 2.5
    ga_ss_db 10.0
    nf_ss_db 3.5
    margin_db 0.5
    l1 0.5e-9
    rd 600
    rg 0
    node 0.3
    m3_fingers 2
    m3_vds 0.55
    divider_current 40e-6
    resistors {r2 10000 rf 30}
    resistor_roles {r1 bias r2 bias rf supply rb1 bias rb2 bias rd load}
    cf 40e-12
    cg 2e-12
    mim_model cap_cmim
    mim_density 1.5e-3
    mim_side 30e-6
}

# Set the grids of the maps
# Finger counts run from 8 to 192, of 2 um on SKY130 and 4 um on SG13G2, and
# gm/ID spans the range that the constants were fitted on.
dict set settings grid {
    fingers {8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 128 136 144 152 160 168 176 184 192}
    gm_id_low 5.0
    gm_id_high 20.0
    gm_id_step 0.5
}
