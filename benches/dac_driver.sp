guasar dac_driver: the 64-unit driver through its three levels onto its capacitor

.param tclk = 62.5n

* supplies, reference through 10 ohm, vcm as the buffer gives it
vavdd avdd 0 {vdd}
vctl ctl 0 {vdd}
vrefsrc vrefs 0 {vref}
rvref vrefs vref 10
xrefdec1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
vcmideal cmideal 0 {vref/2}
rcm cmideal vcm 50
xcmdec1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcmdec2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* controls through the top level's gate buffers, switched on falling edges
* vref, vcm, ground, vcm, vref, one level a cycle
vrs rs 0 pwl(0 {vdd} {1.5*tclk} {vdd} {1.5*tclk + 1n} 0 {4.5*tclk} 0 {4.5*tclk + 1n} {vdd})
vgs gs 0 pwl(0 0 {2.5*tclk} 0 {2.5*tclk + 1n} {vdd} {3.5*tclk} {vdd} {3.5*tclk + 1n} 0)
xbr rs 0 0 ctl ctl r sky130_fd_sc_hd__buf_1
xbg gs 0 0 ctl ctl g sky130_fd_sc_hd__buf_1

* 64 units in series with the other 192 of the side, top plate held by the comparator's input
xdriver bottom r g vref vcm avdd 0 dac_driver weight=64
xgroup1 top bottom sky130_fd_pr__cap_mim_m3_1 w=64 l=64
xrest1 top 0 sky130_fd_pr__cap_mim_m3_1 w=64 l=64
xrest2 top 0 sky130_fd_pr__cap_mim_m3_1 w=64 l=64
xrest3 top 0 sky130_fd_pr__cap_mim_m3_1 w=64 l=64
rtop top vcm 1g

.option reltol=1e-4

.control
set num_threads=1
save v(bottom) v(top) v(r) v(g) v(vrefs)
tran 0.1n 375n

* top plate 23.875 ns after the sequencer's port changes, at the next rising edge with the clock 55% high and
* the sequencer's 4.25 ns output budget spent, against its level one cycle on
let lsb = 2 * v(vrefs)[0] / 1024
let worst = -1
let index = 1
while index lt 5
  let edge = (index + 0.5) * 62.5e-9
  let early = edge + 23.875e-9
  let late = edge + 60e-9
  meas tran at_early find v(top) at=$&early
  meas tran at_late find v(top) at=$&late
  let error = abs(at_early - at_late) / lsb
  if error gt worst
    let worst = error
  end
  let index = index + 1
end
if worst ge 0
  echo "settle_lsb = $&worst"
end

* levels reached
meas tran level_ref find v(bottom) at=90n
meas tran level_cm find v(bottom) at=152n
meas tran level_gnd find v(bottom) at=215n
let ref_error = 1000 * (level_ref - v(vrefs)[0])
let gnd_error = 1000 * level_gnd
let cm_error = 1000 * (level_cm - v(vrefs)[0] / 2)
echo "ref_error_mv = $&ref_error"
echo "cm_error_mv = $&cm_error"
echo "gnd_error_mv = $&gnd_error"
.endc

.end
