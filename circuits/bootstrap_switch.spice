* The switch gate is boosted about 0.85 avdd above vin while smp is high, as in the bootstrapped switch of "A 10 bit 1 MS/s
* SAR ADC with one LSB common-mode shift energy-efficient switching scheme for image sensor", section 2.3.

.subckt bootstrap_switch vin vout smp avdd avss

* sampling switch
* 24 um: ron 793 ohm um at ss_cold (ron table, source 0 V) gives 33 ohm at full boost, and the bootstrap bench
* gives 41 ohm at ss_cold with the smaller boost below, under the 50 ohm line, and keeps the junction on vout small
xms vout gate vin avss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6

* boost capacitor
* 0.55 pF, about six times the gate load, boosts the gate by 0.85 avdd. While the plate charges from a
* full-scale step, xms carries a few mA and its drop adds to gate to drain, so a boost near the whole
* avdd took xms past 1.95 V at ff_hot. Top plate on the floating node.
xcb ctop cbot sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* hold: recharge the capacitor
* xmc1 is driven from late, so that cbot is held at avss until xmin has taken it at the start of tracking and
* is not pulled down through xmin and the source before the gate has fallen at the release.
xmc1 cbot late avss avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds cbot within 20 mV of avss while ctop shares charge with the gate
* 4 um pmos with its well on ctop, so the junction stays off while ctop is above avdd
xmc2 ctop gate avdd ctop sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold: pull the gate down
* The cascode must carry whatever xmo2 sinks with off still above gate - 1.95 V, or it sees more than the
* kit's 1.95 V drain to source at the release (off rests at only 1.18 V at ss_cold), so it is eight times xmo2.
xmo1 gate avdd off avss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ off stays above 0.9 V until the gate has come down at every corner
xmo2 off smpb avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel slows the pull on off, gate off within 0.41 ns of smp

* track: join the capacitor to the gate
* hvt because it holds off avdd across the gate in power-down, where a pfet_01v8 leaks 40 nA/um at ff_hot
xmp gate ctrl ctop ctop sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the 90 fF gate in about 1 ns at ff_hot, slowly enough that cbot dips 10 mV below avss, not 21 mV as at 2 um
xmx1 ctrl smp avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* start-up device and the keeper that holds ctrl on vin once the gate is boosted
xmxs ctrl smp cbot avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxg ctrl gate cbot avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track: capacitor bottom to the input
* 4 um settles 1 pF from the 200 ohm source well inside the track phase
xmin cbot gate vin avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control input
* The kit buffer's edges on smp reach 16 V/ns and kick ctrl and smpb beyond avdd through the gates on smp, so
* the port carries 50 fF of its own. The release comes about 60 ps later at ss_cold, 0.41 ns in all.
xcs smp avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xinvn smpb smp avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp smpb smp avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delayed smpb for xmc1
* The input devices sit at the output and the long current-limiting devices at the rails, so that the edges of
* smpb couple into slow and not into a small inner node that would leave the rails. The limiters are wide to
* hold lown and lowp near the rails, and the delay comes from the capacitor on slow.
xslown1 slow smpb lown avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, least coupling from smpb
xslown2 lown avdd avss avss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ current limit, wide to keep lown within 10 mV of avss
xslowp1 slow smpb lowp avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt, holds off avdd in power-down
xslowp2 lowp avss avdd avdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ current limit, hvt for power-down leakage, wide so that the release lifts lowp 15 mV over avdd, not 36 mV
xcslow slow avss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF sets the delay with the wide limiters: late falls 0.94 ns after smp at ff_hot, 2.5 ns at ss_cold
xlaten late slow avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the 8 um xmc1 off in about 60 ps (delay table) and loads slow against coupling
xlatep late slow avdd avdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times the nmos, holds late within 20 mV of avdd against slow's rising edge, hvt as the kit's cells

.ends bootstrap_switch
