guasar comparator: offset through the auto-zero cycle, decision time from clk to cmp, kickback, input capacitance, current

* clk is high for 45% of the period, the duty limit that leaves the decision the least time
.param tclk = 62.5n
.param tframe = {16*tclk}
.param duty = 0.45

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

* controls, one frame from cycle 15 rising
vclks clks 0 pulse(0 {vdd} 0 1n 1n {duty*tclk - 1n} {tclk})
rclk clks clk 50
vcmpens cmpens 0 pulse(0 {vdd} {5.75*tclk} 1n 1n {10*tclk - 1n} {tframe})
vazs azs 0 pulse({vdd} 0 {4.5*tclk} 1n 1n {11.5*tclk - 1n} {tframe})
visos isos 0 pulse(0 {vdd} {5.5*tclk} 1n 1n {10.5*tclk - 1n} {tframe})
vsmps smps 0 pulse({vdd} 0 {5*tclk} 1n 1n {11*tclk - 1n} {tframe})
xbcmpen cmpens 0 0 ctl ctl cmpen sky130_fd_sc_hd__buf_2
xbaz azs 0 0 ctl ctl az sky130_fd_sc_hd__buf_2
xbiso isos 0 0 ctl ctl iso sky130_fd_sc_hd__buf_2
xbsmp smps 0 0 ctl ctl smp sky130_fd_sc_hd__buf_2

* clock path as at the top level, clkd being the sequencer's clk pin
* The gates on avdd sit on vctl, so that vavdd carries the comparator alone. The sequencer's clock
* tree starts at a clkbuf_16 on its clk pin, here its rising input capacitance from the kit's
* Liberty (7.3 to 8.2 fF), because the cell itself cost a quarter of the run time.
xbclk clk 0 0 dvdd dvdd clkd sky130_fd_sc_hd__clkbuf_1
cclkroot clkd 0 8f
cwclkd clkd 0 30f $ estimated wire, about 300 um of metal2 to the sequencer and the comparator
xgclk clkd cmpen 0 0 ctl ctl clkc sky130_fd_sc_hd__and2_1
cwclkc clkc 0 3f $ estimated wire, the and2 beside the comparator

* differential drive of the bottom plates
* diff = a + b*(decision count) + c*(alternating sign), switched on just after the sampling
* switches open, so each frame samples zero and its decisions see the steps. The steps come
* 3 ns after each falling edge and take 1 ns, so they end inside the equalisation pulse at every
* corner. a, b and c are sources set from .control.
va pa 0 0
vb pb 0 0
vc pc 0 0
vgate g 0 pulse(0 1 {5*tclk + 5n} 1n 1n {11*tclk} {tframe})
vcount count 0 pwl(0 0 {(6+duty)*tclk+3n} 0 {(6+duty)*tclk+4n} 1 {(7+duty)*tclk+3n} 1 {(7+duty)*tclk+4n} 2 {(8+duty)*tclk+3n} 2 {(8+duty)*tclk+4n} 3
+ {(9+duty)*tclk+3n} 3 {(9+duty)*tclk+4n} 4 {(10+duty)*tclk+3n} 4 {(10+duty)*tclk+4n} 5 {(11+duty)*tclk+3n} 5 {(11+duty)*tclk+4n} 6
+ {(12+duty)*tclk+3n} 6 {(12+duty)*tclk+4n} 7 {(13+duty)*tclk+3n} 7 {(13+duty)*tclk+4n} 8 {(14+duty)*tclk+3n} 8 {(14+duty)*tclk+4n} 9
+ {15.75*tclk} 9 {15.75*tclk+1n} 0 {tframe} 0) r=0
vsign sign 0 pwl(0 1 {(6+duty)*tclk+3n} 1 {(6+duty)*tclk+4n} -1 {(7+duty)*tclk+3n} -1 {(7+duty)*tclk+4n} 1 {(8+duty)*tclk+3n} 1 {(8+duty)*tclk+4n} -1
+ {(9+duty)*tclk+3n} -1 {(9+duty)*tclk+4n} 1 {(10+duty)*tclk+3n} 1 {(10+duty)*tclk+4n} -1 {(11+duty)*tclk+3n} -1 {(11+duty)*tclk+4n} 1
+ {(12+duty)*tclk+3n} 1 {(12+duty)*tclk+4n} -1 {(13+duty)*tclk+3n} -1 {(13+duty)*tclk+4n} 1 {(14+duty)*tclk+3n} 1 {(14+duty)*tclk+4n} -1
+ {15.75*tclk} -1 {15.75*tclk+1n} 1 {tframe} 1) r=0
vframe frame 0 pwl(0 0 {tframe + 100n} 0 {tframe + 101n} 10)
bdiff diff 0 v = v(g) * (v(pa) + v(pb) * (v(count) + v(frame)) + v(pc) * v(sign))

* 20 mV step on the p side once the last equalisation has ended, for the input capacitance
vstep step 0 pulse(0 20m {15.5*tclk + 14n} 1n 1n {tclk} {tframe})
bbotp botp 0 v = {vref/2} + 0.5 * v(diff) + v(step)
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
bcm cm 0 v = 0.5 * (v(topp) + v(topn))
btop top 0 v = v(topp) - v(topn)
bbottom bottom 0 v = v(botp) - v(botn)

* comparator, p input through a sense source
vsense topp inp 0
xdut inp topn vcm az iso clkc vbp outp outn avdd 0 comparator

* result to the sequencer's cmp pin, whose input buffer is a buf_2, and an equal load on outn
xbcmpp outp 0 0 ctl ctl cmp sky130_fd_sc_hd__buf_1
xbcmpn outn 0 0 ctl ctl cmp_unused sky130_fd_sc_hd__buf_1
xcmpin cmp 0 0 dvdd dvdd cmpin sky130_fd_sc_hd__buf_2
cwcmp cmp 0 30f $ estimated wire, about 300 um of metal2 to the sequencer

* cmp low before the first decision, which is high, so that every decision of a frame toggles it
.ic v(xdut.q)=0

* At the default tolerance the latch decided 20 mV at its input either way at ff_hot, and with a
* tail four times wider even 1e-4 moved the trip point there by 0.4 mV. With this tail the figures
* at 1e-4 are those of a run at 3.3e-5.
.option reltol=1e-4

.control
set num_threads=1
save v(clkd) v(clkc) v(cmp) v(outp) v(top) v(bottom) v(cm) v(inp) v(avdd) v(track) i(vavdd) i(vsense)
let period = 62.5e-9
let frame = 16 * period

* ramp of 0.3 mV steps over two frames, -2.85 to +2.85 mV
alter va dc = -2.85e-3
alter vb dc = 0.3e-3
alter vc dc = 0
tran 0.2n 2u
let half = v(avdd)[0] / 2
set half = "$&half"
meas tran topfirst find v(top) at=374n
meas tran botfirst find v(bottom) at=374n
meas tran toplast find v(top) at=937n
meas tran botlast find v(bottom) at=937n
let ratio = (toplast - topfirst) / (botlast - botfirst)
set ratio = "$&ratio"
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
    echo "coarse ramp: outp never rose"
    quit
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
    quit
  end
end
meas tran botdiff find v(bottom) at=$&flip
let start = botdiff - 0.45e-3
set start = "$&start"

* fine ramp, 0.05 mV steps. The trip point lies 0.15 to 0.45 mV above its start, within the ten
* decisions of the first frame, so the ramp runs one frame; the second frame is run only if the first
* has no trip. Both runs share their time step (0.2 ns, below a fiftieth of either length) and their
* first microsecond.
alter va dc = $start
alter vb dc = 0.05e-3
tran 0.2n 1u
let flip = -1
meas tran flip when v(outp) = $half rise=1 td=410n
if flip lt 0
  tran 0.2n 2u
  let flip = -1
  meas tran flip when v(outp) = $half rise=1 td=410n
  if flip lt 0
    echo "fine ramp: outp never rose"
    quit
  end
end
meas tran topdiff find v(top) at=$&flip
meas tran botdiff find v(bottom) at=$&flip
let trip = botdiff - 0.025e-3
let offset = 1000 * (topdiff - 0.025e-3 * $ratio)
if offset gt -28 and offset lt 28
  echo "offset_mv = $&offset"
end
set trip = "$&trip"
let halflsb = v(track)[0] / 512 / $ratio
set halflsb = "$&halflsb"

* one frame of decisions 0.5 lsb either side of the trip point, alternating
* Each delay runs from clkd rising through half supply to cmp crossing it. A decision counts only
* when cmp has crossed the right way before clkd falls, without crossing back, and is within a
* tenth of the supply of its rail there.
alter va dc = $trip
alter vb dc = 0
alter vc dc = $halflsb
tran 0.2n 1u
let worst = 0
let good = 1
let index = 1
while index le 10
  let search = (5 + index) * period - 5e-9
  let edge = -1
  let fall = -1
  let cross = -1
  let back = -1
  let level = -1
  meas tran edge when v(clkd) = $half rise=1 td=$&search
  meas tran fall when v(clkd) = $half fall=1 td=$&edge
  if index - 2 * floor(index / 2) eq 1
    meas tran cross when v(cmp) = $half rise=1 td=$&edge
    meas tran back when v(cmp) = $half fall=1 td=$&cross
    meas tran level find v(cmp) at=$&fall
    let right = level gt 0.9 * v(avdd)[0]
  else
    meas tran cross when v(cmp) = $half fall=1 td=$&edge
    meas tran back when v(cmp) = $half rise=1 td=$&cross
    meas tran level find v(cmp) at=$&fall
    let right = level lt 0.1 * v(avdd)[0] and level gt -0.5
  end
  if edge lt 0 or fall lt edge or cross lt edge or cross gt fall or right eq 0
    let good = 0
  end
  if back gt 0 and back lt fall
    let good = 0
  end
  if cross - edge gt worst
    let worst = cross - edge
  end
  let index = index + 1
end
if good eq 1
  let decision = worst * 1e9
  echo "decision_ns = $&decision"
end

* largest move of the top-plate difference within an evaluation, up to 1 ns before its end
let largest = 0
let found = 1
let index = 1
while index le 10
  let edge = -1
  let fall = -1
  meas tran edge when v(clkc) = $half rise=$&index
  meas tran fall when v(clkc) = $half fall=$&index
  if edge lt 0 or fall lt edge
    let found = 0
  else
    let stop = fall - 1e-9
    let first = 10
    let highest = -10
    let lowest = 10
    meas tran first find v(top) at=$&edge
    meas tran highest max v(top) from=$&edge to=$&stop
    meas tran lowest min v(top) from=$&edge to=$&stop
    if first gt 9 or highest lt -9 or lowest gt 9
      let found = 0
    end
    if highest - first gt largest
      let largest = highest - first
    end
    if first - lowest gt largest
      let largest = first - lowest
    end
  end
  let index = index + 1
end
if found eq 1
  let move = 1000 * largest
  echo "top_move_mv = $&move"
end

* common mode of the top plates at evaluation, against its value as isolation closes
let reference = -1
let highest = -1
let lowest = -1
meas tran reference find v(cm) at=343.75n
meas tran highest max v(cm) from=375n to=968.75n
meas tran lowest min v(cm) from=375n to=968.75n
if reference gt 0 and highest gt 0 and lowest gt 0
  let kick = 1000 * (highest - reference)
  if 1000 * (reference - lowest) gt kick
    let kick = 1000 * (reference - lowest)
  end
  echo "kick_mv = $&kick"
end

* input capacitance from the p-side step after the last decision
let charge = 0
let before = -1
let after = -1
meas tran charge integ i(vsense) from=982n to=998n
meas tran before find v(inp) at=982n
meas tran after find v(inp) at=998n
if before gt 0 and after gt before
  let cin = 1e15 * charge / (after - before)
  echo "cin_ff = $&cin"
end

* average current over the frame
let supply = 1
meas tran supply avg i(vavdd) from=0 to=1u
if supply lt 1
  let iavg = -1e6 * supply
  echo "iavg_ua = $&iavg"
end
.endc

.end
