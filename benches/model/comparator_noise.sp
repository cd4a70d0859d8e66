guasar model: comparator input-referred noise, an estimate from .noise

* The second stage gates float once auto-zero opens. An inductor to each drain gives them their
* auto-zero level at dc and opens below 1 Hz, far below the noise band. A 1 Tohm resistor did the
* same at tt, but at ff_hot the gates' junction leakage dropped 0.37 V across it and the stages'
* gain fell from about 17 to 1.1.
lhold_a xdut.hold_a xdut.amp_a 1e12
lhold_b xdut.hold_b xdut.amp_b 1e12

* supplies and bias
vavdd avdd 0 {vdd}
vbiasref biasref 0 {vdd}
ibias vbp 0 5u
xbiasd vbp vbp biasref biasref sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* joined to the top plates, latch in reset
vcm vcm 0 {vref/2}
vinp inp 0 dc {vref/2} ac 1
vinn inn 0 dc {vref/2}
vaz az 0 0
viso iso 0 {vdd}
vclkc clkc 0 0

xdut inp inn vcm az iso clkc vbp outp outn avdd 0 comparator

* KLU gives wrong noise figures, so the noise run keeps the sparse solver
.option sparse

.control
set num_threads=1
ac lin 1 1k 1k
let gain = abs(v(xdut.amp_a) - v(xdut.amp_b))
echo "preamp_gain = $&gain"
set gain = "$&gain"

noise v(xdut.amp_a, xdut.amp_b) vinp dec 20 1k 10g
setplot noise2
let referred = onoise_total / $gain
echo "noise_v = $&referred"

* auto-zero samples the same noise onto the storage capacitors, so a decision sees it twice
let sampled = sqrt(2) * referred
echo "noise_az_v = $&sampled"
.endc

.end
