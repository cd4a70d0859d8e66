.subckt vcm_buffer vref vcm pd vbp avdd avss

* divider cut at its vref end
xcut top pd vref avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ron.csv lvt at 1.2 V, ss_cold; 450 ohm, 0.9 mV of ratio error

* divider
xupper1 top upper1 avss sky130_fd_pr__res_high_po_0p69 l=78.5 $ 37.5 kohm units, 300 kohm keeps 6 uA at res low and 85 C
xupper2 upper1 upper2 avss sky130_fd_pr__res_high_po_0p69 l=78.5 $ unit
xupper3 upper2 upper3 avss sky130_fd_pr__res_high_po_0p69 l=78.5 $ unit
xupper4 upper3 in avss sky130_fd_pr__res_high_po_0p69 l=78.5 $ unit
xlower1 in lower1 avss sky130_fd_pr__res_high_po_0p69 l=78.5 $ unit
xlower2 lower1 lower2 avss sky130_fd_pr__res_high_po_0p69 l=78.5 $ unit
xlower3 lower2 lower3 avss sky130_fd_pr__res_high_po_0p69 l=78.5 $ unit
xlower4 lower3 avss avss sky130_fd_pr__res_high_po_0p69 l=78.5 $ unit
xpull_in in pd avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamp, minimum size

* input pair
xtail tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um from vbp, 10 uA
xin_p first in tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gmid.csv lvt L=0.5 ss -40 C vgs 0.6 V, 0.5 uA/um
xin_n mirror vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xin_p
xload_n mirror mirror avss avss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gmid.csv nfet L=1 tt vgs 0.65 V, 1 uA/um
xload_p first mirror avss avss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xload_n
xpull_first first pd avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamp, minimum size

* output stage
xsource vcm vbp avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 0.5 uA/um from vbp, 50 uA
xdrive vcm first avss avss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ ten times xload_p at 1 uA/um, no systematic offset
xpull_out vcm pd avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, minimum length

* compensation
xzero first miller avss sky130_fd_pr__res_high_po_0p69 l=12 $ zero resistor, 3 kohm
xmiller miller vcm sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF

* decoupling
xdecouple1 vcm avss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 10 pF with xdecouple2
xdecouple2 vcm avss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ half of 10 pF

.ends vcm_buffer
