guasar comparator: preamplifier input-referred noise, an estimate from .noise at tt
* run by hand from benches/: ngspice -b comparator_noise.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/comparator.spice
.temp 27

* The second stage gates float once auto-zero opens. 1 Tohm to their drains gives them an
* operating point and opens above a few hertz, far below the noise band.
rhold_a xdut.hold_a xdut.amp_a 1e12
rhold_b xdut.hold_b xdut.amp_b 1e12

* supplies and bias
vavdd avdd 0 1.8
vbiasref biasref 0 1.8
ibias vbp 0 5u
xbiasd vbp vbp biasref biasref sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* joined to the top plates, latch in reset
vcm vcm 0 0.6
vinp inp 0 dc 0.6 ac 1
vinn inn 0 dc 0.6
vaz az 0 0
viso iso 0 1.8
vclkc clkc 0 0

xdut inp inn vcm az iso clkc vbp outp outn avdd 0 comparator

.control
set num_threads=1
ac lin 1 1k 1k
let gain = abs(v(xdut.amp_a) - v(xdut.amp_b))
echo "preamp_gain = $&gain"
set gain = "$&gain"

noise v(xdut.amp_a, xdut.amp_b) vinp dec 20 1k 10g
setplot noise2
let referred = 1e6 * onoise_total / $gain
echo "noise_uv_rms = $&referred"

* auto-zero samples the same noise onto the storage capacitors, so a decision sees it twice
let sampled = sqrt(2) * referred
echo "noise_az_uv_rms = $&sampled"
.endc

.end
