guasar model: one side's drivers moving half of its array through the three levels, as a conversion's step 2 does

.param tclk = 62.5n

* supplies and reference through 10 ohm
* vcm is held stiff: in a conversion the other side's matching move returns the charge that this
* side's move puts on vcm, so the buffer sees only what is left of it.
vavdd avdd 0 {vdd}
vctl ctl 0 {vdd}
vrefsrc vrefs 0 {vref}
rvref vrefs vref 10
xrefdec1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
vcm vcm 0 {vref/2}

* selects through the top level's gate buffers, switched on falling edges
* high half: vref, vcm, vref; then low half: ground, vcm, ground, one level a cycle
vrs rs 0 pwl(0 {vdd} {1.5*tclk} {vdd} {1.5*tclk + 1n} 0 {2.5*tclk} 0 {2.5*tclk + 1n} {vdd})
vgs gs 0 pwl(0 {vdd} {3.5*tclk} {vdd} {3.5*tclk + 1n} 0 {4.5*tclk} 0 {4.5*tclk + 1n} {vdd})
vzero zero 0 0
xbr rs 0 0 ctl ctl r sky130_fd_sc_hd__buf_1
xbg gs 0 0 ctl ctl g sky130_fd_sc_hd__buf_1
xbz zero 0 0 ctl ctl off sky130_fd_sc_hd__buf_1

* one array with its sixteen drivers, the top plate free
xdac top bh1 bh2 bh3 bh4 bh5 bh6 bh7 bh8 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 0 dac_array
rtop top vcm 1g
xdh1 bh1 r off vref vcm avdd 0 dac_driver weight=64
xdh2 bh2 r off vref vcm avdd 0 dac_driver weight=32
xdh3 bh3 r off vref vcm avdd 0 dac_driver weight=16
xdh4 bh4 r off vref vcm avdd 0 dac_driver weight=8
xdh5 bh5 r off vref vcm avdd 0 dac_driver weight=4
xdh6 bh6 r off vref vcm avdd 0 dac_driver weight=2
xdh7 bh7 r off vref vcm avdd 0 dac_driver weight=1
xdh8 bh8 r off vref vcm avdd 0 dac_driver weight=1
xdl1 bl1 off g vref vcm avdd 0 dac_driver weight=64
xdl2 bl2 off g vref vcm avdd 0 dac_driver weight=32
xdl3 bl3 off g vref vcm avdd 0 dac_driver weight=16
xdl4 bl4 off g vref vcm avdd 0 dac_driver weight=8
xdl5 bl5 off g vref vcm avdd 0 dac_driver weight=4
xdl6 bl6 off g vref vcm avdd 0 dac_driver weight=2
xdl7 bl7 off g vref vcm avdd 0 dac_driver weight=1
xdl8 bl8 off g vref vcm avdd 0 dac_driver weight=1

.option reltol=1e-4

.control
set num_threads=1
save v(r) v(g) v(top) v(bh1) v(bl1)
tran 0.1n 375n
wrdata driver.txt v(r) v(g) v(top) v(bh1) v(bl1)
.endc

.end
