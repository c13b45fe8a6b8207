# Small grid of the maps tests

# Set the kit values that the maps read
dict set settings sky130 {
    frequency 2.44e9
    l1 0.5e-9
}

# Set two sizes and three gm/ID values
dict set settings grid {
    fingers {8 16}
    gm_id_low 8.0
    gm_id_high 12.0
    gm_id_step 2.0
}
