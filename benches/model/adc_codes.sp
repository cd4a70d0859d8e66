guasar agreement: six dc codes of the whole macro, released from power-down at the start

* routed sequencer's clock-to-output delay, written by make flow
.include $ROOT/build/flow/sequencer_delay.spice
.csparam routed_delay = {sequencer_delay}

* supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vrefsrc vrefs 0 {vref}
* 10 ohm reference source
rvref vrefs vref 10

* bias source: a pmos mirror on avdd, its reference leg on a supply of its own
vbiasref biasref 0 {vdd}
ibiasref biasg 0 5u
xbiasd biasg biasg biasref biasref sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xbiaso ibias biasg avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* clock and power-down, 1 ns edges through 50 ohm
* pd is held for one cycle only, to clear the sequencer, and released just after a rising edge as in the adc bench
* clk is high for 55% of the period, as in the adc bench
.param tclk = 62.5n
.param duty = 0.55
.param trelease = {tclk + 0.5n}
vclk clks 0 pulse(0 {vdd} 0 1n 1n {duty*tclk - 1n} {tclk})
vpd pds 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 1n} 0)
rclk clks clk 50
rpd pds pd 50

* inputs at -0.95, -0.6, -0.2, +0.1, +0.5 and +0.95 of full scale, mid-code, through 200 ohm
.param lsb = {2*vref/1024}
.param vd1 = {-486.5*lsb}
.param vd2 = {-306.5*lsb}
.param vd3 = {-101.5*lsb}
.param vd4 = {51.5*lsb}
.param vd5 = {255.5*lsb}
.param vd6 = {486.5*lsb}
.param tfirst = {trelease + 23*tclk}
.param t2 = {tfirst - 8*tclk}
.param t3 = {t2 + 16*tclk}
.param t4 = {t3 + 16*tclk}
.param t5 = {t4 + 16*tclk}
.param t6 = {t5 + 16*tclk}
vdiff diff 0 pwl(0 {vd1} {t2} {vd1} {t2 + 1n} {vd2} {t3} {vd2} {t3 + 1n} {vd3} {t4} {vd3} {t4 + 1n} {vd4} {t5} {vd4} {t5 + 1n} {vd5} {t6} {vd5} {t6 + 1n} {vd6})
einp sinp 0 vol = {vref/2 + v(diff)/2}
einn sinn 0 vol = {vref/2 - v(diff)/2}
rinp sinp vinp 200
rinn sinn vinn 200

xdut avdd 0 dvdd 0 vref ibias vinp vinn clk pd dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid guasar

* output loads
cdvalid dvalid 0 20f
cd9 dout9 0 20f
cd8 dout8 0 20f
cd7 dout7 0 20f
cd6 dout6 0 20f
cd5 dout5 0 20f
cd4 dout4 0 20f
cd3 dout3 0 20f
cd2 dout2 0 20f
cd1 dout1 0 20f
cd0 dout0 0 20f

* the sixth code is valid 24 cycles after its input arrives
* KLU, as in the adc deck, a quarter faster
.options klu
* At the default reltol of 1e-3 a top plate near 0.6 V may err by 0.26 LSB, which decides a close
* decision either way. At 1e-4 the figures match a run at 3.3e-5 at every corner.
.options reltol=1e-4
.tran 2n {t6 + 26*tclk}

.control
set num_threads=1
let delay = 1e9 * routed_delay
echo "sequencer_delay_ns = $&delay"
save v(pd) v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xdut.smp) v(sinp) v(sinn) v(vrefs)
run
wrdata codes.txt v(pd) v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xdut.smp) v(sinp) v(sinn) v(vrefs)
.endc
.end
