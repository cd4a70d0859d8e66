guasar model: sampling switch held error over the input range, and its aperture from two ramps

.param tclk = 62.5n
.param ttrack = {5*tclk}
.param thold = 100n
.param tperiod = {thold + ttrack}
.param fall = {thold + ttrack + 0.5n}
.param step = {vref/8}
.param source_ohm = 200

* one side of a full-scale sine at 500 kHz as it crosses vref/2
.param slope = {3.14159265*0.5meg*vref}
.param lead = 150n
.param stop = 5n

* supplies
vavdd avdd 0 {vdd}

* sampling clock at the sequencer's port through the kit buffer: 100 ns of hold, then 5 cycles of tracking,
* eleven times
vsmps smps 0 pulse(0 {vdd} {thold} 1n 1n {ttrack - 1n} {tperiod})
xbsmp smps 0 0 avdd avdd smp sky130_fd_sc_hd__buf_2

* input at 0 to vref in eighths, then a rising and a falling ramp through vref/2 at the port's falling edge
vsource src 0 pwl(0 0
+ {tperiod + 0.5*thold} 0 {tperiod + 0.5*thold + 1n} {step}
+ {2*tperiod + 0.5*thold} {step} {2*tperiod + 0.5*thold + 1n} {2*step}
+ {3*tperiod + 0.5*thold} {2*step} {3*tperiod + 0.5*thold + 1n} {3*step}
+ {4*tperiod + 0.5*thold} {3*step} {4*tperiod + 0.5*thold + 1n} {4*step}
+ {5*tperiod + 0.5*thold} {4*step} {5*tperiod + 0.5*thold + 1n} {5*step}
+ {6*tperiod + 0.5*thold} {5*step} {6*tperiod + 0.5*thold + 1n} {6*step}
+ {7*tperiod + 0.5*thold} {6*step} {7*tperiod + 0.5*thold + 1n} {7*step}
+ {8*tperiod + 0.5*thold} {7*step} {8*tperiod + 0.5*thold + 1n} {8*step}
+ {9*tperiod + 0.5*thold} {8*step} {9*tperiod + 0.5*thold + 1n} {vref/2 - slope*lead}
+ {9*tperiod + fall - lead} {vref/2 - slope*lead} {9*tperiod + fall + stop} {vref/2 + slope*stop}
+ {10*tperiod + 0.5*thold} {vref/2 + slope*stop} {10*tperiod + 0.5*thold + 1n} {vref/2 + slope*lead}
+ {10*tperiod + fall - lead} {vref/2 + slope*lead} {10*tperiod + fall + stop} {vref/2 - slope*stop})
rsource src swin {source_ohm}
vsense swin vin 0

xdut vin top smp avdd 0 bootstrap_switch

* the side as it samples: high half on vref, low half on ground, each through its driver's switch
* The drivers' switches sit in series with the array while it tracks and add their own time constant to the
* lag. Only the switch that is on stands here, at the driver's width and gate level, because the sixteen
* whole drivers made this run eight times slower.
vrefsrc vrefs 0 {vref}
rvref vrefs vref 10
xrefdec1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdac top bh1 bh2 bh3 bh4 bh5 bh6 bh7 bh8 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 0 dac_array
.param wref1 = {0.8*64}
.param wgnd1 = {0.045*64}
xsh1 bh1 0 vref vref sky130_fd_pr__pfet_01v8_lvt w={wref1} l=0.35 ad={0.29*wref1} as={0.29*wref1} pd={2*wref1+0.58} ps={2*wref1+0.58}
xsh2 bh2 0 vref vref sky130_fd_pr__pfet_01v8_lvt w={wref1/2} l=0.35 ad={0.29*wref1/2} as={0.29*wref1/2} pd={wref1+0.58} ps={wref1+0.58}
xsh3 bh3 0 vref vref sky130_fd_pr__pfet_01v8_lvt w={wref1/4} l=0.35 ad={0.29*wref1/4} as={0.29*wref1/4} pd={wref1/2+0.58} ps={wref1/2+0.58}
xsh4 bh4 0 vref vref sky130_fd_pr__pfet_01v8_lvt w={wref1/8} l=0.35 ad={0.29*wref1/8} as={0.29*wref1/8} pd={wref1/4+0.58} ps={wref1/4+0.58}
xsh5 bh5 0 vref vref sky130_fd_pr__pfet_01v8_lvt w={wref1/16} l=0.35 ad={0.29*wref1/16} as={0.29*wref1/16} pd={wref1/8+0.58} ps={wref1/8+0.58}
xsh6 bh6 0 vref vref sky130_fd_pr__pfet_01v8_lvt w={wref1/32} l=0.35 ad={0.29*wref1/32} as={0.29*wref1/32} pd={wref1/16+0.58} ps={wref1/16+0.58}
xsh7 bh7 0 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsh8 bh8 0 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsl1 bl1 avdd 0 0 sky130_fd_pr__nfet_01v8 w={wgnd1} l=0.15 ad={0.29*wgnd1} as={0.29*wgnd1} pd={2*wgnd1+0.58} ps={2*wgnd1+0.58}
xsl2 bl2 avdd 0 0 sky130_fd_pr__nfet_01v8 w={wgnd1/2} l=0.15 ad={0.29*wgnd1/2} as={0.29*wgnd1/2} pd={wgnd1+0.58} ps={wgnd1+0.58}
xsl3 bl3 avdd 0 0 sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.209 as=0.209 pd=2.02 ps=2.02
xsl4 bl4 avdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsl5 bl5 avdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsl6 bl6 avdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsl7 bl7 avdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsl8 bl8 avdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* comparator input with its isolation switch open, 0.8 fF in an ac run at tt
ccomparator top 0 1f
cwire top 0 4f

* charge step into the held plate after the last reading, for its total capacitance
iinject 0 inject pulse(0 200u {10*tperiod + fall + 40n} 1n 1n 8n 1)
vinject inject top 0

.option reltol=1e-4

.control
set num_threads=1
save v(smps) v(src) v(top) i(vsense) i(vinject)
tran 0.1n 4.62u
wrdata switch_hold.txt v(smps) v(src) v(top) i(vsense) i(vinject)
.endc

.end
