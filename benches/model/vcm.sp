guasar model: vcm at rest and its recovery from the charge that one unit draws

.param tclk = 62.5n
.param tkick = 300n

* supplies, reference through 10 ohm
vavdd avdd 0 {vdd}
vctl ctl 0 {vdd}
vrefsrc vrefs 0 {vref}
rvref vrefs vref 10
xrefdec1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* bias source, a pmos mirror on avdd
vsource source 0 {vdd}
iref reference 0 5u
xreference reference reference source source sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy ibias reference avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* comparator's share of vbp
xcomparator comparator vbp avdd avdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
rcomparator comparator 0 20k

* bias and buffer, power-down released
vpd pd 0 0
xbias ibias pd vbp avdd 0 bias
xbuf vref vcm vcm pd vbp avdd 0 vcm_buffer
cwvcm vcm 0 400f

* one unit of an array (group h7), from ground to vcm at tkick
* A 64-unit group moved alone drew vcm down by 0.24 V, and the buffer then slewed at its output
* current. One unit gives a kick of a few mV, where the recovery is the loop's own.
* The other groups of the high half sit on vcm and the low half is held at vref/2, as halfway
* through a conversion. This load gave a slower recovery at tt than the array held off vcm (62
* against 53 ns).
vgs gs 0 pwl(0 {vdd} {tkick} {vdd} {tkick + 1n} 0)
xbg gs 0 0 ctl ctl g sky130_fd_sc_hd__buf_1
vr r 0 0
xdriver bottom r g vref vcm avdd 0 dac_driver weight=1
xdac top vcm vcm vcm vcm vcm vcm bottom vcm rest rest rest rest rest rest rest rest 0 dac_array
vrest rest 0 {vref/2}
rtop top rest 1g

.control
set num_threads=1
save v(vcm) v(g) v(bottom) v(vref)
tran 0.2n 2.3u
wrdata vcm.txt v(vcm) v(g) v(bottom) v(vref)
.endc

.end
