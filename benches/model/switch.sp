guasar model: sampling switch on-resistance over the input range, and its output side when off

* supplies
vavdd avdd 0 {vdd}

* sampling clock through a kit buffer on avdd: 100 ns of hold, then 100 ns of tracking, nine times
.param thold = 100n
.param ttrack = 100n
.param tperiod = {thold + ttrack}
vsmps smps 0 pulse(0 {vdd} {thold} 1n 1n {ttrack - 1n} {tperiod})
xbsmp smps 0 0 avdd avdd smp sky130_fd_sc_hd__buf_2

* input at 0 to vref in eighths, one level a period, each set during the hold before it
* The output is held 10 mV above the input, so the channel carries 10 mV over its on-resistance.
* The level starts at vref/2 for the operating point that the ac run uses.
.param step = {vref/8}
vlevel level 0 pwl(0 {vref/2} {0.5*thold} {vref/2} {0.5*thold + 1n} 0
+ {tperiod + 0.5*thold} 0 {tperiod + 0.5*thold + 1n} {step}
+ {2*tperiod + 0.5*thold} {step} {2*tperiod + 0.5*thold + 1n} {2*step}
+ {3*tperiod + 0.5*thold} {2*step} {3*tperiod + 0.5*thold + 1n} {3*step}
+ {4*tperiod + 0.5*thold} {3*step} {4*tperiod + 0.5*thold + 1n} {4*step}
+ {5*tperiod + 0.5*thold} {4*step} {5*tperiod + 0.5*thold + 1n} {5*step}
+ {6*tperiod + 0.5*thold} {5*step} {6*tperiod + 0.5*thold + 1n} {6*step}
+ {7*tperiod + 0.5*thold} {6*step} {7*tperiod + 0.5*thold + 1n} {7*step}
+ {8*tperiod + 0.5*thold} {7*step} {8*tperiod + 0.5*thold + 1n} {8*step})
vsense level vin 0
vdelta vout level dc 10m ac 1

xdut vin vout smp avdd 0 bootstrap_switch

.control
set num_threads=1
save v(vin) v(vout) v(smp) i(vsense) i(vdelta)
tran 0.1n 1.8u

* on-resistance from 40 to 60 ns into each tracking phase, long after the gate has settled
let index = 0
while index le 8
  let start = index * 200e-9 + 140e-9
  let stop = start + 20e-9
  let current = 1
  let level = -1
  meas tran current avg i(vsense) from=$&start to=$&stop
  meas tran level avg v(vin) from=$&start to=$&stop
  if current lt 0 and level gt -0.5
    let ron = -10e-3 / current
    echo "vin$&index = $&level"
    echo "ron$&index = $&ron"
  end
  let index = index + 1
end

* output side in hold: smp low, vin and vout near vref/2, every other node at its rest
ac lin 1 1meg 1meg
let coff = abs(imag(i(vdelta))) / (2 * pi * 1e6)
echo "coff_f = $&coff"
.endc
.end
