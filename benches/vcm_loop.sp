* vcm buffer loop gain at light and heavy load

* supplies
vdd avdd 0 {vdd}
vss avss 0 0
vref vref 0 {vref} ac 1
vpd pd 0 0

* bias source, a pmos mirror on avdd
vsource source 0 {vdd}
iref reference 0 5u
xreference reference reference source source sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy ibias reference avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* comparator's share of vbp
xcomparator comparator vbp avdd avdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
rcomparator comparator avss 20k

* cells
xbias ibias pd vbp avdd avss bias
xbuf vref vcm pd vbp avdd avss vcm_buffer
carray vcm avss 1f

.control
set num_threads=1
save v(vcm) v(vref) v(xbuf.in)

* dc error
op
let error = (v(vcm) - 0.5 * v(vref)) * 1000
echo "vcm_error_mv = $&error"

* The feedback input and the output share the vcm net inside the cell, so the loop is
* broken by calculation: with unity feedback and a differential pair, the return ratio
* is h/(1-h), h being vcm over the divider tap. A copy of the cell with the feedback
* gate split off by 1 MH and 1 F agreed within 0.5 degree.
foreach load 1f 17p
  alter carray c = $load
  ac dec 50 1k 1g
  let h = v(vcm) / v(xbuf.in)
  let ratio = h / (1 - h)
  let margin = 180 + cph(ratio) * 180 / pi
  let crossing = -1e9
  let phase = -1e9
  meas ac crossing when vdb(ratio) = 0 fall=1
  if crossing > 0
    meas ac phase find margin at = crossing
    let unity = crossing / 1e6
    echo "unity_gain_mhz = $&unity"
    if phase > -1e8
      echo "phase_margin_deg = $&phase"
    end
  end
end
.endc

.end
