guasar dynamic agreement: a near-nyquist sine through the whole macro, released from power-down at the start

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

* clock and power-down, 1 ns edges through 50 ohm, clk high for 55% of the period
* pd is held for one cycle to clear the sequencer and released in the middle of a low phase, far from
* any edge at the sequencer's clk pin, so that the synchroniser takes it in the same cycle at every corner.
.param tclk = 62.5n
.param duty = 0.55
.param trelease = {tclk + duty*tclk + (1 - duty)*tclk/2}
vclk clks 0 pulse(0 {vdd} 0 1n 1n {duty*tclk - 1n} {tclk})
vpd pds 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 1n} 0)
rclk clks clk 50
rpd pds pd 50

* differential sine around vref/2 through 200 ohm, set by the bench (phase in degrees at t = 0)
.param amplitude = $AMPLITUDE
.param frequency = $FREQUENCY
.param phase = $PHASE
.param conversions = $CONVERSIONS
vdiff diff 0 sin(0 {amplitude} {frequency} 0 0 {phase})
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

.csparam supply = {vdd}
.csparam count = {conversions}

.options klu
* At the default reltol of 1e-3 a top plate near 0.6 V may err by 0.26 LSB, which decides a close
* decision either way. At 1e-4 the codes of both segments, the tone shifted off the model's code edges by the
* bench, match runs at 3.3e-5 at every corner.
.options reltol=1e-4
* the bench sets the end: the last code's valid (25 + 16*(conversions - 1) cycles), or just past the first clock
* cycle after the release for the run that reads the clock alone
.param tstop = $STOP
.tran 2n {tstop}

.control
set num_threads=1
let delay = 1e9 * routed_delay
echo "sequencer_delay_ns = $&delay"
save v(pd) v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xdut.smp) v(xdut.clkd) v(sinp) v(sinn) v(vrefs)
run
let half = supply / 2

* release at the pd pin, and the first clkd cycle after it
let release = -1
meas tran release when v(pd) = $&half fall=1
if release gt 0
  let value = 1e9 * release
  echo "release_ns = $&value"
end
let rise = -1
let fall = -1
meas tran rise when v(xdut.clkd) = $&half rise=1 td=$&release
meas tran fall when v(xdut.clkd) = $&half fall=1 td=$&rise
if release gt 0 and rise gt release and fall gt rise
  let value = 1e9 * rise
  echo "clock_rise_ns = $&value"
  let value = 1e9 * (fall - rise)
  echo "clock_high_ns = $&value"
end

* sampling ends at the switches
let index = 1
while index le count
  let hold = -1
  meas tran hold when v(xdut.smp) = $&half fall=$&index
  if hold gt 0
    let value = 1e9 * hold
    echo "hold{$&index}_ns = $&value"
  end
  let index = index + 1
end

wrdata codes.txt v(pd) v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xdut.smp) v(sinp) v(sinn) v(vrefs)
.endc
.end
