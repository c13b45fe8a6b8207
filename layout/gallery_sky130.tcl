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
}
