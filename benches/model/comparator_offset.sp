guasar model: comparator offset through the auto-zero cycle, and its input capacitance

.param tclk = 62.5n
.param tframe = {16*tclk}
.param duty = 0.5

* supplies, the comparator alone on vavdd
vavdd avdd 0 {vdd}
vctl ctl 0 {vdd}

* bias source, a pmos mirror diode on a supply of its own
vbiasref biasref 0 {vdd}
ibias vbp 0 5u
xbiasd vbp vbp biasref biasref sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vcm, 50 ohm and 10 pF as the vcm buffer gives it
vcmideal cmideal 0 {vref/2}
rcm cmideal vcm 50
xcmdec1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcmdec2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* controls, one frame from cycle 15 rising
vclks clks 0 pulse(0 {vdd} 0 1n 1n {duty*tclk - 1n} {tclk})
vcmpens cmpens 0 pulse(0 {vdd} {5.75*tclk} 1n 1n {10*tclk - 1n} {tframe})
vazs azs 0 pulse({vdd} 0 {4.5*tclk} 1n 1n {11.5*tclk - 1n} {tframe})
visos isos 0 pulse(0 {vdd} {5.5*tclk} 1n 1n {10.5*tclk - 1n} {tframe})
vsmps smps 0 pulse({vdd} 0 {5*tclk} 1n 1n {11*tclk - 1n} {tframe})
xbclk clks 0 0 ctl ctl clk sky130_fd_sc_hd__buf_2
xbcmpen cmpens 0 0 ctl ctl cmpen sky130_fd_sc_hd__buf_2
xgclk clk cmpen 0 0 ctl ctl clkc sky130_fd_sc_hd__and2_1
xbaz azs 0 0 ctl ctl az sky130_fd_sc_hd__buf_2
xbiso isos 0 0 ctl ctl iso sky130_fd_sc_hd__buf_2
xbsmp smps 0 0 ctl ctl smp sky130_fd_sc_hd__buf_2

* differential drive of the bottom plates
* diff = a + b*(decision count), switched on just after the sampling switches open, so each
* frame samples zero and its decisions see the steps. The steps come 3 ns after each falling
* edge, as the dac's do. The count goes on from 10 in the second frame.
va pa 0 0
vb pb 0 0
vgate g 0 pulse(0 1 {5*tclk + 5n} 1n 1n {11*tclk} {tframe})
vcount count 0 pwl(0 0 {(6+duty)*tclk+3n} 0 {(6+duty)*tclk+4n} 1 {(7+duty)*tclk+3n} 1 {(7+duty)*tclk+4n} 2 {(8+duty)*tclk+3n} 2 {(8+duty)*tclk+4n} 3
+ {(9+duty)*tclk+3n} 3 {(9+duty)*tclk+4n} 4 {(10+duty)*tclk+3n} 4 {(10+duty)*tclk+4n} 5 {(11+duty)*tclk+3n} 5 {(11+duty)*tclk+4n} 6
+ {(12+duty)*tclk+3n} 6 {(12+duty)*tclk+4n} 7 {(13+duty)*tclk+3n} 7 {(13+duty)*tclk+4n} 8 {(14+duty)*tclk+3n} 8 {(14+duty)*tclk+4n} 9
+ {15.75*tclk} 9 {15.75*tclk+1n} 0 {tframe} 0) r=0
vframe frame 0 pwl(0 0 {tframe + 100n} 0 {tframe + 101n} 10)
bdiff diff 0 v = v(g) * (v(pa) + v(pb) * (v(count) + v(frame)))

* 20 mV steps on the p side and then the n side once the last equalisation has ended, for the
* input capacitances
vstepp stepp 0 pulse(0 20m {15.5*tclk + 14n} 1n 1n {tclk} {tframe})
vstepn stepn 0 pulse(0 20m {15.5*tclk + 22.25n} 1n 1n {tclk} {tframe})
bbotp botp 0 v = {vref/2} + 0.5 * v(diff) + v(stepp)
bbotn botn 0 v = {vref/2} - 0.5 * v(diff) + v(stepn)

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
btop top 0 v = v(topp) - v(topn)
bbottom bottom 0 v = v(botp) - v(botn)

* comparator, inputs through sense sources
vsensep topp inp 0
vsensen topn inn 0
xdut inp inn vcm az iso clkc vbp outp outn avdd 0 comparator
xloadp outp 0 0 ctl ctl loadp sky130_fd_sc_hd__buf_1
xloadn outn 0 0 ctl ctl loadn sky130_fd_sc_hd__buf_1

* as in the comparator bench: the latch resolves in under a nanosecond at ff_hot
.option reltol=1e-4

.control
set num_threads=1
save v(outp) v(top) v(bottom) v(inp) v(inn) v(avdd) i(vsensep) i(vsensen)

* ramp of 0.3 mV steps over two frames, -2.85 to +2.85 mV
alter va dc = -2.85e-3
alter vb dc = 0.3e-3
tran 0.2n 2u
let half = v(avdd)[0] / 2
set half = "$&half"
let flip = -1
meas tran flip when v(outp) = $half rise=1 td=410n

* a trip point outside that range is found first with 3 mV steps from -28.5 mV
if flip lt 0
  alter va dc = -28.5e-3
  alter vb dc = 3e-3
  tran 0.2n 2u
  let flip = -1
  meas tran flip when v(outp) = $half rise=1 td=410n
  if flip lt 0
    echo "wide ramp: outp never rose"
    quit 1
  end
  meas tran botdiff find v(bottom) at=$&flip
  let start = botdiff - 3.15e-3
  set start = "$&start"
  alter va dc = $start
  alter vb dc = 0.3e-3
  tran 0.2n 2u
  let flip = -1
  meas tran flip when v(outp) = $half rise=1 td=410n
  if flip lt 0
    echo "0.3 mV ramp: outp never rose"
    quit 1
  end
end
meas tran topfirst find v(top) at=374n
meas tran botfirst find v(bottom) at=374n
meas tran toplast find v(top) at=937n
meas tran botlast find v(bottom) at=937n
let ratio = (toplast - topfirst) / (botlast - botfirst)
set ratio = "$&ratio"
meas tran botdiff find v(bottom) at=$&flip
let start = botdiff - 0.32e-3
set start = "$&start"

* one frame of 0.04 mV steps across the last step
alter va dc = $start
alter vb dc = 0.04e-3
tran 0.2n 1u
let flip = -1
meas tran flip when v(outp) = $half rise=1 td=410n
if flip lt 0
  echo "0.04 mV ramp: outp never rose"
  quit 1
end
meas tran topdiff find v(top) at=$&flip
let offset = topdiff - 0.02e-3 * $ratio
echo "offset_v = $&offset"
echo "ratio = $ratio"

* input capacitances from the steps after the last decision
let charge = 0
let before = -1
let after = -1
meas tran charge integ i(vsensep) from=982n to=990n
meas tran before find v(inp) at=982n
meas tran after find v(inp) at=990n
if before gt 0 and after gt before + 0.01
  let cin = charge / (after - before)
  echo "cinp = $&cin"
end
let charge = 0
let before = -1
let after = -1
meas tran charge integ i(vsensen) from=990n to=998n
meas tran before find v(inn) at=990n
meas tran after find v(inn) at=998n
if before gt 0 and after gt before + 0.01
  let cin = charge / (after - before)
  echo "cinn = $&cin"
end
.endc

.end
