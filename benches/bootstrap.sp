guasar bootstrap switch: terminal voltages of its devices and the sampled error

* supplies
vavdd avdd 0 {vdd}

* sampling clock at the converter's timing, through a kit buffer on avdd
* smp rises at cycle 15 and falls 5.5 cycles later, at the falling edge of cycle 4
.param tclk = 62.5n
.param tframe = {16*tclk}
.param ttrack = {5.5*tclk}
.param tstart = 100n
vsmps smps 0 pulse(0 {vdd} {tstart} 1n 1n {ttrack - 1n} {tframe})
xbsmp smps 0 0 avdd avdd smp sky130_fd_sc_hd__buf_2

* inputs at vref/2, vref and 0, then one side at -0.95 and +0.95 of full scale (1.17 and 0.03 V), then mid-scale
* Each value arrives 4 cycles after a release, while the switch is open.
.param lsb = {2*vref/1024}
.param vin1 = {vref/2}
.param vin2 = {vref}
.param vin3 = 0
.param vin4 = {vref/2 + 486.5*lsb/2}
.param vin5 = {vref/2 - 486.5*lsb/2}
.param vin6 = {vref/2 + 0.5*lsb}
.param tstep = {tstart + ttrack + 4*tclk}
vsource source 0 pwl(0 {vin1} {tstep} {vin1} {tstep + 1n} {vin2} {tstep + tframe} {vin2} {tstep + tframe + 1n} {vin3}
+ {tstep + 2*tframe} {vin3} {tstep + 2*tframe + 1n} {vin4} {tstep + 3*tframe} {vin4} {tstep + 3*tframe + 1n} {vin5}
+ {tstep + 4*tframe} {vin5} {tstep + 4*tframe + 1n} {vin6})
rsource source vin 200
vref ref 0 {vref}

xdut vin vout smp avdd 0 bootstrap_switch

* 34 pF of top plate
xcl1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=65 l=65
xcl2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=65 l=65
xcl3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=65 l=65
xcl4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=65 l=65

* Trapezoidal integration rings for a few picoseconds after the buffer's fast edges and puts false
* spikes of 0.15 V on the inverter nodes, so the deck integrates with gear. At the default reltol, gear
* stepped over the edge kicks and read the worst terminal voltage 23 mV low at ff_hot, so reltol is 1e-4.
.option method=gear reltol=1e-4
.tran 0.1n 6.2u

.control
set num_threads=1
save v(ref) v(source) v(vin) v(vout) v(smp) v(avdd) v(xdut.gate) v(xdut.ctop) v(xdut.cbot) v(xdut.off) v(xdut.ctrl) v(xdut.smpb) v(xdut.slow) v(xdut.late) v(xdut.lown) v(xdut.lowp)
run
wrdata bootstrap.txt v(vin) v(vout) v(smp) v(avdd) v(xdut.gate) v(xdut.ctop) v(xdut.cbot) v(xdut.off) v(xdut.ctrl) v(xdut.smpb) v(xdut.slow) v(xdut.late) v(xdut.lown) v(xdut.lowp)

let half = v(avdd)[0] / 2
let lsb = 2 * v(ref)[0] / 1024
let overdrive = v(xdut.gate) - v(vout)
let good = 1
let error = 0
let highest = -1
let lowest = 1
let ron = 0
let release = 0

* each conversion: release time, held error, and ron 15 ns into tracking where the input stepped
let index = 1
while index le 6
  let start = -1
  let end = -1
  let off = -1
  meas tran start when v(smp) = $&half rise=$&index
  meas tran end when v(smp) = $&half fall=$&index
  meas tran off when overdrive = 0.3 fall=1 td=$&end
  if start lt 0 or end lt 0 or off lt 0
    let good = 0
  else
    if off - end gt release
      let release = off - end
    end
    let held = end + 10e-9
    let target = 10
    let sampled = 10
    meas tran target find v(source) at=$&held
    meas tran sampled find v(vout) at=$&held
    let offset = (sampled - target) / lsb
    if abs(offset) gt error
      let error = abs(offset)
    end
    if offset gt highest
      let highest = offset
    end
    if offset lt lowest
      let lowest = offset
    end
    if index gt 1
      let probe = start + 15e-9
      let forced = 10
      let node = 10
      let plate = 10
      meas tran forced find v(source) at=$&probe
      meas tran node find v(vin) at=$&probe
      meas tran plate find v(vout) at=$&probe
      let resistance = 200 * (node - plate) / (forced - node)
      if resistance gt ron
        let ron = resistance
      end
    end
  end
  let index = index + 1
end

if good eq 1
  let spread = highest - lowest
  let release = release * 1e9
  echo "sampled_error_lsb = $&error"
  echo "error_spread_lsb = $&spread"
  echo "ron_ohm = $&ron"
  echo "release_ns = $&release"
end
.endc
.end
