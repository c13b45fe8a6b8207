# Primitive gallery, SKY130

# Each entry names a cell, the rfmos drawn inside it and the ring around it.
# The rfmos options go to lew::rfmos, the ring options to lew::ring.
set gallery_kit sky130
set gallery {
    rfmos_nf1_one   {-dev nfet_01v8 -w 4 -l 0.15 -nf 1 -gate one_end}   {-type ptap -dnw 0}
    rfmos_nf1_both  {-dev nfet_01v8 -w 4 -l 0.15 -nf 1 -gate both_ends} {-type ptap -dnw 0}
    rfmos_nf2_one   {-dev nfet_01v8 -w 4 -l 0.15 -nf 2 -gate one_end}   {-type ptap -dnw 0}
    rfmos_nf2_both  {-dev nfet_01v8 -w 4 -l 0.15 -nf 2 -gate both_ends} {-type ptap -dnw 0}
    rfmos_nf7_one   {-dev nfet_01v8 -w 4 -l 0.15 -nf 7 -gate one_end}   {-type ptap -dnw 0}
    rfmos_nf7_both  {-dev nfet_01v8 -w 4 -l 0.15 -nf 7 -gate both_ends} {-type ptap -dnw 0}
    rfmos_nf24_one  {-dev nfet_01v8 -w 4 -l 0.15 -nf 24 -gate one_end}  {-type ptap -dnw 0}
    rfmos_nf24_both {-dev nfet_01v8 -w 4 -l 0.15 -nf 24 -gate both_ends} {-type ptap -dnw 0}
    rfmos_min       {-dev nfet_01v8 -w 0.42 -l 0.15 -nf 1 -gate one_end} {-type ptap -dnw 0}
    ring_ptap       {-dev nfet_01v8 -w 2 -l 0.15 -nf 4 -gate both_ends} {-type ptap -dnw 0}
    ring_dnw        {-dev nfet_01v8 -w 2 -l 0.15 -nf 4 -gate both_ends} {-type ptap -dnw 1}
}
