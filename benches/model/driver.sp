guasar model: the 64-unit driver moving its group of the array through its three levels

.param tclk = 62.5n

* supplies, reference through 10 ohm, vcm as the buffer gives it
vavdd avdd 0 {vdd}
vctl ctl 0 {vdd}
vrefsrc vrefs 0 {vref}
rvref vrefs vref 10
xrefdec1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
vcmideal cmideal 0 {vref/2}
rcm cmideal vcm 50
xcmdec1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcmdec2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* controls through the top level's gate buffers, switched on falling edges
* vref, vcm, ground, vcm, vref, one level a cycle
vrs rs 0 pwl(0 {vdd} {1.5*tclk} {vdd} {1.5*tclk + 1n} 0 {4.5*tclk} 0 {4.5*tclk + 1n} {vdd})
vgs gs 0 pwl(0 0 {2.5*tclk} 0 {2.5*tclk + 1n} {vdd} {3.5*tclk} {vdd} {3.5*tclk + 1n} 0)
xbr rs 0 0 ctl ctl r sky130_fd_sc_hd__buf_1
xbg gs 0 0 ctl ctl g sky130_fd_sc_hd__buf_1

* the group h1 of one array, its other groups held at vref/2, its top plate free
xdriver bottom r g vref vcm avdd 0 dac_driver weight=64
xdac top bottom rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest 0 dac_array
vrest rest 0 {vref/2}
rtop top vcm 1g

.option reltol=1e-4

.control
set num_threads=1
save v(r) v(g) v(bottom) v(top) v(vref)
tran 0.05n 375n
wrdata driver.txt v(r) v(g) v(bottom) v(top) v(vref)
.endc

.end
