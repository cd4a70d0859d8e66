* two devices and a capacitor for the stress tests

.subckt pair a b c top bottom
xcap top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xn a b c bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ continued line
xp c a top top sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pair
