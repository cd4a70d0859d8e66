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

* the side as it samples: high half on vref, low half on ground
xdac top high high high high high high high high low low low low low low low low 0 dac_array
vhigh high 0 {vref}
vlow low 0 0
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
