.subckt vcm_buffer vref vcm sense pd vbp avdd avss

* divider cut
xcut top pd vref avdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.6 ps=200.6 $ ron.csv lvt at 1.2 V, ss_cold; 90 ohm, 0.2 mV of ratio error

* divider
* Ratio mismatch falls with resistor area, so the units are 1.41 um wide. The kit's matching
* coefficient then gives about 0.3 mV of sigma at the tap, against 0.6 mV at 0.69 um.
xupper1 top upper1 avss sky130_fd_pr__res_high_po_1p41 l=141 $ 33 kohm units, 264 kohm and 4.6 uA at tt
xupper2 upper1 upper2 avss sky130_fd_pr__res_high_po_1p41 l=141 $ unit
xupper3 upper2 upper3 avss sky130_fd_pr__res_high_po_1p41 l=141 $ unit
xupper4 upper3 in avss sky130_fd_pr__res_high_po_1p41 l=141 $ unit
xlower1 in lower1 avss sky130_fd_pr__res_high_po_1p41 l=141 $ unit
xlower2 lower1 lower2 avss sky130_fd_pr__res_high_po_1p41 l=141 $ unit
xlower3 lower2 lower3 avss sky130_fd_pr__res_high_po_1p41 l=141 $ unit
xlower4 lower3 avss avss sky130_fd_pr__res_high_po_1p41 l=141 $ unit
xpull_in in pd avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamp, minimum size

* input pair
* The pair's n-well goes to avdd, not to the tail. With the well on the tail, its capacitance
* kicked the divider tap at wake-up and spoilt the common-mode rejection near the unity-gain
* frequency, so the bench's closed-loop estimate read 15 to 19 degrees high.
xtail tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um from vbp, 10 uA
xin_p first in tail avdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 240 um2 for 0.7 mV sigma a device at 10.7 mV um; gmid.csv lvt L=2 ss -40 C, 0.04 uA/um near 0.65 V
xin_n mirror sense tail avdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ matches xin_p
xload_n mirror mirror avss avss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 mV sigma at 3.2 mV um; long, so its gm is under the pair's
xload_p first mirror avss avss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xload_n
xpull_first first pd avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamp, minimum size

* output stage
xsource vcm vbp avdd avdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 0.5 uA/um from vbp, 40 uA
xdrive vcm first avss avss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gmid.csv nfet L=1 tt vgs 0.7 V, 2 uA/um at the loads' gate level
xpull_out vcm pd avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, minimum length

* compensation
xzero first miller avss sky130_fd_pr__res_high_po_0p69 l=30 $ 15 kohm, 61 degrees at ff_hot and 17 pF with 20 um, 71 with 30 um
xmiller miller vcm sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, wake settling 0.8 us at ss_cold

* decoupling
xdecouple1 vcm avss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ half of 10 pF
xdecouple2 vcm avss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ half of 10 pF

.ends vcm_buffer
