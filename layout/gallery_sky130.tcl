# Primitive gallery, SKY130

# Each entry names a cell, the device drawn inside it and the ring around it.
# The device is a lew command without its namespace, followed by its options,
# and the ring options go to lew::ring. A cell with an empty ring is the
# device itself.
set gallery_kit sky130
set gallery {
    rfmos_nf1_one   {rfmos -dev nfet_01v8 -w 4 -l 0.15 -nf 1 -gate one_end}   {-type ptap -dnw 0}
    rfmos_nf1_both  {rfmos -dev nfet_01v8 -w 4 -l 0.15 -nf 1 -gate both_ends} {-type ptap -dnw 0}
    rfmos_nf2_one   {rfmos -dev nfet_01v8 -w 4 -l 0.15 -nf 2 -gate one_end}   {-type ptap -dnw 0}
    rfmos_nf2_both  {rfmos -dev nfet_01v8 -w 4 -l 0.15 -nf 2 -gate both_ends} {-type ptap -dnw 0}
    rfmos_nf7_one   {rfmos -dev nfet_01v8 -w 4 -l 0.15 -nf 7 -gate one_end}   {-type ptap -dnw 0}
    rfmos_nf7_both  {rfmos -dev nfet_01v8 -w 4 -l 0.15 -nf 7 -gate both_ends} {-type ptap -dnw 0}
    rfmos_nf24_one  {rfmos -dev nfet_01v8 -w 4 -l 0.15 -nf 24 -gate one_end}  {-type ptap -dnw 0}
    rfmos_nf24_both {rfmos -dev nfet_01v8 -w 4 -l 0.15 -nf 24 -gate both_ends} {-type ptap -dnw 0}
    rfmos_min       {rfmos -dev nfet_01v8 -w 0.42 -l 0.15 -nf 1 -gate one_end} {-type ptap -dnw 0}
    ring_ptap       {rfmos -dev nfet_01v8 -w 2 -l 0.15 -nf 4 -gate both_ends} {-type ptap -dnw 0}
    ring_dnw        {rfmos -dev nfet_01v8 -w 2 -l 0.15 -nf 4 -gate both_ends} {-type ptap -dnw 1}
    stack_core       {stack -dev nfet_01v8 -shared_diff 0 -cs {-w 2 -l 0.15 -nf 104 -gate both_ends} -cg {-w 2 -l 0.15 -nf 40 -gate one_end}} {-type ptap -dnw 0}
    stack_shared     {stack -dev nfet_01v8 -shared_diff 1 -cs {-w 4 -l 0.15 -nf 8 -gate one_end} -cg {-w 4 -l 0.15 -nf 8 -gate one_end}} {-type ptap -dnw 0}
    stack_min_split  {stack -dev nfet_01v8 -shared_diff 0 -cs {-w 0.42 -l 0.15 -nf 1 -gate one_end} -cg {-w 0.42 -l 0.15 -nf 1 -gate one_end}} {-type ptap -dnw 0}
    stack_min_shared {stack -dev nfet_01v8 -shared_diff 1 -cs {-w 0.42 -l 0.15 -nf 1 -gate one_end} -cg {-w 0.42 -l 0.15 -nf 1 -gate one_end}} {-type ptap -dnw 0}
    mirror_core        {mirror -dev nfet_01v8 -ratio 4:104 -dummies 2 -centroid 1}   {-type ptap -dnw 0}
    mirror_min         {mirror -dev nfet_01v8 -ratio 2:2 -dummies 0 -centroid 0 -w 0.42 -l 0.15} {-type ptap -dnw 0}
    mirror_min_centred {mirror -dev nfet_01v8 -ratio 2:4 -dummies 1 -centroid 1 -w 0.42 -l 0.15} {-type ptap -dnw 0}
    mirror_1_20        {mirror -ratio 1:20 -dummies 2 -centroid 1}   {-type ptap -dnw 0}
    decap_20p {decap -dev cap_mim_m3_1 -c 20}       {}
    decap_2p  {decap -dev cap_mim_m3_1 -c 2}        {}
    decap_9p  {decap -dev cap_mim_m3_1 -c 9}        {}
    decap_0p5 {decap -dev cap_mim_m3_1 -c 0.5}      {}
    decap_min {decap -dev cap_mim_m3_1 -c 0.002645} {}
    res_10k {res -dev res_xhigh_po -r 10000 -w 1.41} {-type ptap -dnw 0}
    res_600 {res -dev res_xhigh_po -r 600 -w 5.73}   {-type ptap -dnw 0}
    res_min {res -dev res_xhigh_po -r 3549 -w 0.35}  {-type ptap -dnw 0}
    res_35k {res -dev res_xhigh_po -r 34635 -w 1.41} {-type ptap -dnw 0}
    res_100 {res -dev res_generic_po -r 99.978 -w 5} {-type ptap -dnw 0}
    res_rf  {res -dev res_high_po -r 101.93 -w 5.73} {-type ptap -dnw 0}
    res_r1  {res -dev res_high_po -r 4910.5 -w 0.69} {-type ptap -dnw 0}
    res_r2  {res -dev res_xhigh_po -r 39985 -w 0.35} {-type ptap -dnw 0}
}
