* vcm buffer loop gain, dc error, current and wake-up

* supplies
vdd avdd 0 {vdd}
vss avss 0 0
vrefsource vrefsource 0 {vref}
rvref vrefsource vref 10

* power-down released at 1 us in the transient, low for op and ac
vpd pd 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* bias source, a pmos mirror on avdd
vsource source 0 {vdd}
iref reference 0 5u
xreference reference reference source source sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy ibias reference avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* comparator's share of vbp, on its own supply to keep it out of idd
vcomparator comparator_supply 0 {vdd}
xcomparator comparator vbp comparator_supply comparator_supply sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
rcomparator comparator avss 20k

* cells
xbias ibias pd vbp avdd avss bias
xbuf vref vcm sense pd vbp avdd avss vcm_buffer
carray vcm avss 1f

* loop break at the feedback gate, shorted for the operating point and the transient
lbreak vcm sense 1e6
cbreak sense inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
save v(vcm) v(sense) v(vref) v(xbuf.in) v(vbp) i(vdd) i(vrefsource)

* dc error
op
let error = (v(vcm) - 0.5 * v(vref)) * 1000
echo "vcm_error_mv = $&error"

* loop gain at light and heavy load
* The break leaves the feedback gate's capacitance off vcm.
set worst = 1e9
foreach load 1f 17p
  alter carray c = $load
  ac dec 50 1k 1g
  let ratio = -v(vcm) / v(sense)
  let margin = 180 + cph(ratio) * 180 / pi
  let crossing = -1
  let phase = 1e9
  meas ac crossing when vdb(ratio) = 0 fall=1
  if crossing > 0
    meas ac phase find margin at = crossing
    let unity = crossing / 1e6
    echo "unity_gain_mhz = $&unity"
    if phase < $worst
      set worst = "$&phase"
    end
  end
end
if $worst < 1e8
  echo "phase_margin_deg = $worst"
end

* wake-up and current
alter carray c = 1f
alter lbreak = 1e-12
alter cbreak = 1e-18
tran 2n 6u
let supply = -i(vdd)
let reference = -i(vrefsource)
meas tran idle avg supply from=5u to=6u
meas tran divider avg reference from=5u to=6u
meas tran asleep avg supply from=0.5u to=0.99u
meas tran asleep_ref avg reference from=0.5u to=0.99u
meas tran vcm_final avg v(vcm) from=5u to=6u
meas tran vbp_final avg v(vbp) from=5u to=6u
let vcm_away = abs(v(vcm) - vcm_final)
let vbp_away = abs(v(vbp) - vbp_final)
meas tran vcm_settled when vcm_away = 2m cross=last
meas tran vbp_settled when vbp_away = 2m cross=last
let idd = idle * 1e6
let divider_ua = divider * 1e6
let powerdown = (asleep + asleep_ref) * 1e6
let vcm_wake = (vcm_settled - 1u) * 1e6
let vbp_wake = (vbp_settled - 1u) * 1e9
echo "idd_ua = $&idd"
echo "divider_ua = $&divider_ua"
echo "powerdown_ua = $&powerdown"
echo "vcm_wake_us = $&vcm_wake"
echo "vbp_wake_ns = $&vbp_wake"
.endc

.end
