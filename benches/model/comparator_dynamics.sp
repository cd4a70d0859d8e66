guasar model: comparator preamplifier gain, clip, recovery and small-step time constants, equalisation end and decision time

* clk is high for 55% of the period, as in the whole-macro decks
.param tclk = 62.5n
.param duty = 0.55
.param lsb = {2*vref/1024}
.param small = {2*lsb}
.param large = {256*lsb}

* supplies, the comparator alone on vavdd
vavdd avdd 0 {vdd}
vctl ctl 0 {vdd}
vdvdd dvdd 0 {vdd}

* bias source, a pmos mirror diode on a supply of its own
vbiasref biasref 0 {vdd}
ibias vbp 0 5u
xbiasd vbp vbp biasref biasref sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vcm, 50 ohm and 10 pF as the vcm buffer gives it
vcmideal cmideal 0 {vref/2}
rcm cmideal vcm 50
xcmdec1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcmdec2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* controls, sampling as in a conversion, then decisions at cycles 6, 7, 8, 10, 12 and 14
* cmpen stays low over cycles 9, 11 and 13, so that the three input steps after the pulse have
* 50 ns to play out before the next evaluation.
vclks clks 0 pulse(0 {vdd} 0 1n 1n {duty*tclk - 1n} {tclk})
rclk clks clk 50
vcmpens cmpens 0 pwl(0 0 {5.75*tclk} 0 {5.75*tclk + 1n} {vdd} {8.75*tclk} {vdd} {8.75*tclk + 1n} 0
+ {9.75*tclk} 0 {9.75*tclk + 1n} {vdd} {10.75*tclk} {vdd} {10.75*tclk + 1n} 0
+ {11.75*tclk} 0 {11.75*tclk + 1n} {vdd} {12.75*tclk} {vdd} {12.75*tclk + 1n} 0
+ {13.75*tclk} 0 {13.75*tclk + 1n} {vdd} {14.75*tclk} {vdd} {14.75*tclk + 1n} 0)
vazs azs 0 pwl(0 {vdd} {4.5*tclk} {vdd} {4.5*tclk + 1n} 0)
visos isos 0 pwl(0 0 {5.5*tclk} 0 {5.5*tclk + 1n} {vdd})
vsmps smps 0 pwl(0 {vdd} {5*tclk} {vdd} {5*tclk + 1n} 0)
xbcmpen cmpens 0 0 ctl ctl cmpen sky130_fd_sc_hd__buf_2
xbaz azs 0 0 ctl ctl az sky130_fd_sc_hd__buf_2
xbiso isos 0 0 ctl ctl iso sky130_fd_sc_hd__buf_2
xbsmp smps 0 0 ctl ctl smp sky130_fd_sc_hd__buf_2

* clock path as at the top level, clkd being the sequencer's clk pin
xbclk clk 0 0 dvdd dvdd clkd sky130_fd_sc_hd__clkbuf_1
cclkroot clkd 0 8f
cwclkd clkd 0 30f
xgclk clkd cmpen 0 0 ctl ctl clkc sky130_fd_sc_hd__and2_1
cwclkc clkc 0 3f

* differential drive of the bottom plates
* Residues change 3 ns after a falling edge, inside the equalisation pulse: -small, +small,
* -small, then -large, +large and -small, each followed 40 ns after the edge by a 0.1 ns step to
* the small residue of the other sign.
vdiff diff 0 pwl(0 0 {5*tclk + 5n} 0 {5*tclk + 6n} {-small}
+ {(6+duty)*tclk + 3n} {-small} {(6+duty)*tclk + 4n} {small}
+ {(7+duty)*tclk + 3n} {small} {(7+duty)*tclk + 4n} {-small}
+ {(8+duty)*tclk + 3n} {-small} {(8+duty)*tclk + 4n} {-large}
+ {(8+duty)*tclk + 40n} {-large} {(8+duty)*tclk + 40.1n} {small}
+ {(10+duty)*tclk + 3n} {small} {(10+duty)*tclk + 4n} {large}
+ {(10+duty)*tclk + 40n} {large} {(10+duty)*tclk + 40.1n} {-small}
+ {(12+duty)*tclk + 40n} {-small} {(12+duty)*tclk + 40.1n} {small})
bbotp botp 0 v = {vref/2} + 0.5 * v(diff)
bbotn botn 0 v = {vref/2} - 0.5 * v(diff)

* top plates, 34 pF a side, sampled at vcm through a kit switch
xcp1 topp botp sky130_fd_pr__cap_mim_m3_1 w=65 l=65
xcp2 topp botp sky130_fd_pr__cap_mim_m3_1 w=65 l=65
xcp3 topp botp sky130_fd_pr__cap_mim_m3_1 w=65 l=65
xcp4 topp botp sky130_fd_pr__cap_mim_m3_1 w=65 l=65
xcn1 topn botn sky130_fd_pr__cap_mim_m3_1 w=65 l=65
xcn2 topn botn sky130_fd_pr__cap_mim_m3_1 w=65 l=65
xcn3 topn botn sky130_fd_pr__cap_mim_m3_1 w=65 l=65
xcn4 topn botn sky130_fd_pr__cap_mim_m3_1 w=65 l=65
vtrack track 0 {vref/2}
xsp topp smp track 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn topn smp track 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

xdut topp topn vcm az iso clkc vbp outp outn avdd 0 comparator

* result to the sequencer's cmp pin, whose input buffer is a buf_2, and an equal load on outn
xbcmpp outp 0 0 ctl ctl cmp sky130_fd_sc_hd__buf_1
xbcmpn outn 0 0 ctl ctl cmp_unused sky130_fd_sc_hd__buf_1
xcmpin cmp 0 0 dvdd dvdd cmpin sky130_fd_sc_hd__buf_2
cwcmp cmp 0 30f

.ic v(xdut.q)=0

* every figure is within 0.1% of a run at 3.3e-5, at tt, ss_cold and ff_hot
.option reltol=1e-4

.control
set num_threads=1
save v(clkd) v(clkc) v(xdut.eq) v(xdut.amp_a) v(xdut.amp_b) v(topp) v(topn) v(cmp)
tran 0.1n 930n
wrdata comparator_dynamics.txt v(clkd) v(clkc) v(xdut.eq) v(xdut.amp_a) v(xdut.amp_b) v(topp) v(topn) v(cmp)
.endc

.end
