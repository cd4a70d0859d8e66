guasar powerdown: whole macro held in power-down with the clock running
.include ../circuits/guasar.spice
* routed sequencer's clock-to-output delay, written by make flow
.include ../build/flow/sequencer_delay.spice
.csparam routed_delay = {sequencer_delay}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vrefsrc vrefs 0 {vref}
rvref vrefs vref 10

* bias source: a pmos mirror on avdd, its reference leg on a supply of its own
vbiasref biasref 0 {vdd}
ibiasref biasg 0 5u
xbiasd biasg biasg biasref biasref sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xbiaso ibias biasg avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* clock and power-down through 50 ohm
vclk clks 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
vpd pds 0 {vdd}
rclk clks clk 50
rpd pds pd 50
vinp sinp 0 {vref/2 + 0.3}
vinn sinn 0 {vref/2 - 0.3}
rinp sinp vinp 200
rinn sinn vinn 200

xdut avdd 0 dvdd 0 vref ibias vinp vinn clk pd dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid guasar

* the same tolerance as the other whole-macro decks; the current matches a run at 3.3e-5
.options reltol=1e-4

* leakage settles within the first half microsecond, then eight whole clock cycles are averaged
.control
set num_threads=1
let delay = 1e9 * routed_delay
echo "sequencer_delay_ns = $&delay"
save i(vavdd) i(vrefsrc)
tran 1n 1u
let iavdd = 1
let ivref = 1
meas tran iavdd avg i(vavdd) from=0.5u to=1u
meas tran ivref avg i(vrefsrc) from=0.5u to=1u
if iavdd lt 1 and ivref lt 1
  let idd = -(iavdd + ivref) * 1e6
  echo "idd_ua = $&idd"
end
.endc
.end
