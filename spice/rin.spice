.subckt rin a b vss
* Ten strings of the FIR unit's own segments in parallel, so that the ratio to the taps holds by matching
xs1 a b vss rin_string
xs2 a b vss rin_string
xs3 a b vss rin_string
xs4 a b vss rin_string
xs5 a b vss rin_string
xs6 a b vss rin_string
xs7 a b vss rin_string
xs8 a b vss rin_string
xs9 a b vss rin_string
xs10 a b vss rin_string
.ends rin

.subckt rin_string a b vss
xr1 a n1 vss rppd w=unit_seg_w l=unit_seg_l m=1 b=0
xr2 n1 n2 vss rppd w=unit_seg_w l=unit_seg_l m=1 b=0
xr3 n2 n3 vss rppd w=unit_seg_w l=unit_seg_l m=1 b=0
xr4 n3 n4 vss rppd w=unit_seg_w l=unit_seg_l m=1 b=0
xr5 n4 n5 vss rppd w=unit_seg_w l=unit_seg_l m=1 b=0
xr6 n5 n6 vss rppd w=unit_seg_w l=unit_seg_l m=1 b=0
xr7 n6 n7 vss rppd w=unit_seg_w l=unit_seg_l m=1 b=0
xr8 n7 b vss rppd w=unit_seg_w l=unit_seg_l m=1 b=0
.ends rin_string
