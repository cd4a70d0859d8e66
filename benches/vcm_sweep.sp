* vcm buffer dc transfer from 0.4 to 0.8 V at ss_cold

* Not a sign-off bench. Run it from the project's root with ngspice -b benches/vcm_sweep.sp.
* The kit's model check writes bsim4v5.out (a negative eta0 at ss, -40 C) where it runs.
* vref is swept from 0.8 to 1.6 V, so the divider tap takes the buffer's input across the range.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include circuits/vcm_buffer.spice
.include circuits/bias.spice
.temp -40

* supplies
vdd avdd 0 1.7
vss avss 0 0
vref vref 0 1.2
vpd pd 0 0

* bias source, a pmos mirror on avdd
vsource source 0 1.7
iref reference 0 5u
xreference reference reference source source sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy ibias reference avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cells
xbias ibias pd vbp avdd avss bias
xbuf vref vcm vcm pd vbp avdd avss vcm_buffer

.control
set num_threads=1
save v(vcm) v(vref) v(xbuf.in)
dc vref 0.8 1.6 0.01

* error against vref/2, and the buffer's own part against the tap
let error = (v(vcm) - 0.5 * v(vref)) * 1000
let offset = (v(vcm) - v(xbuf.in)) * 1000
let low = vecmin(error)
let high = vecmax(error)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
let offset_low = vecmin(offset)
let offset_high = vecmax(offset)
let offset_worst = offset_high
if abs(offset_low) > abs(offset_high)
  let offset_worst = offset_low
end
echo "vcm_sweep_error_mv = $&worst"
echo "vcm_sweep_offset_mv = $&offset_worst"
.endc

.end
