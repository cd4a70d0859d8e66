guasar recovery: comparator, real drivers and extracted arrays after a large residue
* routed sequencer's clock-to-output delay, written by make flow
.include ../build/flow/sequencer_delay.spice

.param tclk = 62.5n
.param tframe = {16*tclk}
.param duty = 0.55
.param ramp = 0.3n

* clkbuf_1 delays from the clk pin to the sequencer's clk pin, measured by the first run
.param clock_rise = 0.2n
.param clock_fall = 0.2n

* half-supply crossings of the sequencer's outputs after the start of their cycle
.param launch_rise = {0.5n + clock_rise + sequencer_delay}
.param launch_fall = {duty*tclk + 0.5n + clock_fall + sequencer_delay}

* set from the control block: the drivers move in the frames only, the offset ramps in the search
* The offset is in volts on the bottom plates of h2, about eight times its effect on the top plates.
.param moving = 0
.param shift_lead = -37.5e-3
.param shift_step = 4.5e-3
.param shift_first = {-4*shift_step}

.csparam supply = {vdd}
.csparam reference = {vref}

* supplies, reference through 10 ohm, vcm as the buffer gives it
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vrefsrc vrefs 0 {vref}
rvref vrefs vref 10
xrefdec vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
vcmideal cmideal 0 {vref/2}
rcm cmideal vcm 50
xcmdec1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcmdec2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* bias source, a pmos mirror diode on a supply of its own
vbiasref biasref 0 {vdd}
ibias vbp 0 5u
xbiasd vbp vbp biasref biasref sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* clock, 1 ns edges through 50 ohm, high for 55% of the cycle
vclk clks 0 pulse(0 {vdd} 0 1n 1n {duty*tclk - 1n} {tclk})
rclk clks clk 50
xbclk clk 0 0 dvdd dvdd clkd sky130_fd_sc_hd__clkbuf_1
xgclk clkd cmpen 0 0 avdd avdd clkc sky130_fd_sc_hd__and2_1

* sequencer outputs
* Each crosses half supply sequencer_delay after the clkd edge that launches it, with the 0.3 ns
* ramp of the co-simulation's output bridges. A frame starts at cycle 15 rising.
vsmp smp_s 0 pulse({vdd} 0 {5*tclk + launch_rise - ramp/2} {ramp} {ramp} {11*tclk - ramp} {tframe})
vaz az_s 0 pulse({vdd} 0 {4*tclk + launch_fall - ramp/2} {ramp} {ramp} {12*tclk + launch_rise - launch_fall - ramp} {tframe})
viso iso_s 0 pulse(0 {vdd} {5*tclk + launch_fall - ramp/2} {ramp} {ramp} {11*tclk + launch_rise - launch_fall - ramp} {tframe})
vcmpen cmpen_s 0 pulse(0 {vdd} {5*tclk + launch_fall - ramp/2} {ramp} {ramp} {10*tclk - ramp} {tframe})
xbsmp smp_s 0 0 avdd avdd smp sky130_fd_sc_hd__buf_2
xbaz az_s 0 0 avdd avdd az sky130_fd_sc_hd__buf_2
xbiso iso_s 0 0 avdd avdd iso sky130_fd_sc_hd__buf_2
xbcmpen cmpen_s 0 0 avdd avdd cmpen sky130_fd_sc_hd__buf_2

* driver selects
* The groups move away on cycles 4, 6, 8, 10 and 12 falling, before the odd decisions, and back to
* their sampling levels on cycles 5, 7, 9, 11 and 13 falling, before the even ones. rest is high
* while they sit at their sampling levels, swing in the odd decisions of the first frame only.
vrest1 rest1 0 pulse({vdd} {vdd*(1 - moving)} {5*tclk + launch_fall - ramp/2} {ramp} {ramp} {tclk - ramp} {2*tclk} 5)
vrest2 rest_s rest1 pulse(0 {-vdd*moving} {tframe + 5*tclk + launch_fall - ramp/2} {ramp} {ramp} {tclk - ramp} {2*tclk} 5)
vswing swing_s 0 pulse(0 {vdd*moving} {5*tclk + launch_fall - ramp/2} {ramp} {ramp} {tclk - ramp} {2*tclk} 5)
xbrph1 rest_s 0 0 avdd avdd rph1 sky130_fd_sc_hd__buf_1
xbgph1 swing_s 0 0 avdd avdd gph1 sky130_fd_sc_hd__buf_1
xbrph7 rest_s 0 0 avdd avdd rph7 sky130_fd_sc_hd__buf_1
xbgph7 swing_s 0 0 avdd avdd gph7 sky130_fd_sc_hd__buf_1
xbrnh7 rest_s 0 0 avdd avdd rnh7 sky130_fd_sc_hd__buf_1
xbgnh7 swing_s 0 0 avdd avdd gnh7 sky130_fd_sc_hd__buf_1
xbrnl1 swing_s 0 0 avdd avdd rnl1 sky130_fd_sc_hd__buf_1
xbgnl1 rest_s 0 0 avdd avdd gnl1 sky130_fd_sc_hd__buf_1

* drivers of the moving groups
* Residues against the trip point with ideal capacitor ratios, odd and even decisions:
* first frame, h1 of p to ground, l1 of n to vref, h7 of both sides to ground: -255.5 and +0.5 LSB
* second frame, h1 of p, l1 of n and h7 of both sides to vcm: -127.5 and +0.5 LSB
* Every even decision sees the sampling levels, so its residue is set by the offset alone.
xdph1 bph1 rph1 gph1 vref vcm avdd 0 dac_driver weight=64
xdph7 bph7 rph7 gph7 vref vcm avdd 0 dac_driver weight=1
xdnh7 bnh7 rnh7 gnh7 vref vcm avdd 0 dac_driver weight=1
xdnl1 bnl1 rnl1 gnl1 vref vcm avdd 0 dac_driver weight=64

* offset on group h2 of both sides, from cycle 4 falling to cycle 15 rising
* In the search the first decision sits 2 LSB below the ramp that follows, so every step of the
* ramp comes after a low decision, as the even decisions of the frames do. The frames hold the
* offset at the trip point plus half an LSB.
vshift shift 0 pwl(0 0 {5*tclk + launch_fall - launch_rise - ramp/2} 0
+ {5*tclk + launch_fall - launch_rise + ramp/2} {shift_first + shift_lead} {6*tclk + launch_fall - launch_rise - ramp/2} {shift_first + shift_lead}
+ {6*tclk + launch_fall - launch_rise + ramp/2} {shift_first} {7*tclk + launch_fall - launch_rise - ramp/2} {shift_first}
+ {7*tclk + launch_fall - launch_rise + ramp/2} {shift_first + shift_step} {8*tclk + launch_fall - launch_rise - ramp/2} {shift_first + shift_step}
+ {8*tclk + launch_fall - launch_rise + ramp/2} {shift_first + 2*shift_step} {9*tclk + launch_fall - launch_rise - ramp/2} {shift_first + 2*shift_step}
+ {9*tclk + launch_fall - launch_rise + ramp/2} {shift_first + 3*shift_step} {10*tclk + launch_fall - launch_rise - ramp/2} {shift_first + 3*shift_step}
+ {10*tclk + launch_fall - launch_rise + ramp/2} {shift_first + 4*shift_step} {11*tclk + launch_fall - launch_rise - ramp/2} {shift_first + 4*shift_step}
+ {11*tclk + launch_fall - launch_rise + ramp/2} {shift_first + 5*shift_step} {12*tclk + launch_fall - launch_rise - ramp/2} {shift_first + 5*shift_step}
+ {12*tclk + launch_fall - launch_rise + ramp/2} {shift_first + 6*shift_step} {13*tclk + launch_fall - launch_rise - ramp/2} {shift_first + 6*shift_step}
+ {13*tclk + launch_fall - launch_rise + ramp/2} {shift_first + 7*shift_step} {14*tclk + launch_fall - launch_rise - ramp/2} {shift_first + 7*shift_step}
+ {14*tclk + launch_fall - launch_rise + ramp/2} {shift_first + 8*shift_step} {tframe - ramp} {shift_first + 8*shift_step}
+ {tframe} 0) r=0 td={launch_rise}
eshiftp bph2 vref shift 0 0.5
eshiftn bnh2 vref shift 0 -0.5

* arrays, the groups that no driver moves held at their sampling levels
xdacp topp bph1 bph2 vref vref vref vref bph7 vref 0 0 0 0 0 0 0 0 0 dac_array
xdacn topn vref bnh2 vref vref vref vref bnh7 vref bnl1 0 0 0 0 0 0 0 0 dac_array
cwtopp topp 0 4f
cwtopn topn 0 4f

* top plates sampled at vcm through a kit switch
vtrack track 0 {vref/2}
xsp topp smp track 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn topn smp track 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* comparator, outputs loaded as at the top level
xcmp topp topn vcm az iso clkc vbp outp outn avdd 0 comparator
xbcmpp outp 0 0 avdd avdd cmpd sky130_fd_sc_hd__buf_1
xbcmpn outn 0 0 avdd avdd cmpd_unused sky130_fd_sc_hd__buf_1

* The last search step is 0.04 LSB. At reltol = 1e-4 its decisions at ff_hot alternated up to
* 0.13 LSB either side of the trip point. At 3e-5 they come in order.
.option reltol=3e-5
* no klu: it took a third longer than the default solver on this deck (71 s against 53 s at tt)
.options noinit

.control
set num_threads=1
save v(clk) v(clkd) v(clkc) v(cmpd) v(topp) v(topn)

* search state, made before the first tran so that it stays visible after every later one
let half = supply / 2
let lsb = 2 * reference / 1024
let coarse = 4.5e-3
let first = -4 * coarse
let step = coarse
let runs = 0
let searching = 1
let ratio = 0
let shift = 0
let trip = 0
let rise_delay = 0
let fall_delay = 0

* trip point search, a lead decision and a ramp of nine a frame
* The first ramp has steps of about 0.24 LSB. The second splits the step that tripped into sixths,
* with one more sixth below and above it. A ramp that does not trip moves by its own span.
while searching eq 1 and runs lt 6
  tran 0.5n 965n
  let top = v(topp) - v(topn)

  if runs eq 0
    let clock_in = -1
    let clock_out = -1
    meas tran clock_in when v(clk) = $&half rise=2
    meas tran clock_out when v(clkd) = $&half rise=2
    let rise_delay = clock_out - clock_in
    let clock_in = -1
    let clock_out = -1
    meas tran clock_in when v(clk) = $&half fall=2
    meas tran clock_out when v(clkd) = $&half fall=2
    let fall_delay = clock_out - clock_in
    alterparam clock_rise = $&rise_delay
    alterparam clock_fall = $&fall_delay
  end

  * decisions read at the cmp pin 20 ns after the clk pin rises, the decision budget
  let result = vector(10)
  let level = vector(10)
  let complete = 1
  let index = 0
  while index lt 10
    let edge = -1
    let rise = index + 7
    meas tran edge when v(clkd) = $&half rise=$&rise
    let read = edge + 20e-9
    let out = -1
    meas tran out find v(cmpd) at=$&read
    let result[index] = out gt half
    if edge lt 0 or out lt -0.5
      let complete = 0
    end
    let edge = -1
    let rise = index + 1
    meas tran edge when v(clkc) = $&half rise=$&rise
    let plate = 10
    meas tran plate find top at=$&edge
    let level[index] = plate
    if edge lt 0 or plate gt 9
      let complete = 0
    end
    let index = index + 1
  end
  let flip = -1
  let ordered = 1 - result[0]
  let index = 1
  while index lt 10
    if result[index] eq 1 and flip lt 0
      let flip = index
    end
    if result[index] eq 0 and flip ge 0
      let ordered = 0
    end
    let index = index + 1
  end
  if runs eq 0
    let ratio = (level[9] - level[1]) / (8 * step)
  end

  if complete eq 0 or ordered eq 0
    echo "search: a measure failed or the decisions are out of order"
    let searching = 2
  else
    if flip eq 1
      let first = first - 8 * step
    end
    if flip lt 0
      let first = first + 8 * step
    end
    if flip gt 1
      if step lt coarse
        let shift = first + (flip - 1.5) * step
        let trip = (level[flip - 1] + level[flip]) / 2
        let searching = 0
      else
        let step = step / 6
        let first = first + (flip - 2) * coarse - step
      end
    end
  end
  if searching eq 1
    alterparam shift_first = $&first
    alterparam shift_step = $&step
    reset
  end
  let runs = runs + 1
end

* both frames, the offset at the trip point plus half an LSB
if searching eq 0 and ratio gt 0
  let hold = shift + 0.5 * lsb / ratio
  alterparam moving = 1
  alterparam shift_first = $&hold
  alterparam shift_lead = 0
  alterparam shift_step = 0
  reset
  tran 0.5n 1.98u
  let top = v(topp) - v(topn)
  let errors = 0
  let complete = 1
  let residue = vector(20)
  let index = 0
  while index lt 20
    let edge = -1
    let rise = index + 7 + 6 * floor(index / 10)
    meas tran edge when v(clkd) = $&half rise=$&rise
    let read = edge + 20e-9
    let out = -1
    meas tran out find v(cmpd) at=$&read
    if edge lt 0 or out lt -0.5
      let complete = 0
    end
    if index - 2 * floor(index / 2) eq 1
      let errors = errors + (out lt half)
    else
      let errors = errors + (out gt half)
    end
    let edge = -1
    let rise = index + 1
    meas tran edge when v(clkc) = $&half rise=$&rise
    let plate = 10
    meas tran plate find top at=$&edge
    if edge lt 0 or plate gt 9
      let complete = 0
    end
    let residue[index] = (plate - trip) / lsb
    let index = index + 1
  end

  if complete eq 1
    let trip_mv = 1000 * trip
    echo "trip_mv = $&trip_mv"
    let odd256 = residue[0]
    let even256 = residue[1]
    let odd128 = residue[10]
    let even128 = residue[11]
    let index = 2
    while index lt 10
      if residue[index] gt odd256
        let odd256 = residue[index]
      end
      if residue[index + 1] lt even256
        let even256 = residue[index + 1]
      end
      if residue[index + 10] gt odd128
        let odd128 = residue[index + 10]
      end
      if residue[index + 11] lt even128
        let even128 = residue[index + 11]
      end
      let index = index + 2
    end
    echo "residue_odd_256_lsb = $&odd256"
    echo "residue_even_256_lsb = $&even256"
    echo "residue_odd_128_lsb = $&odd128"
    echo "residue_even_128_lsb = $&even128"
    echo "recovery_errors = $&errors"
  end
end
.endc

.end
