* The switch gate is held one avdd above vin while smp is high, as in the bootstrapped switch of "A 10 bit 1 MS/s
* SAR ADC with one LSB common-mode shift energy-efficient switching scheme for image sensor", section 2.3.

.subckt bootstrap_switch vin vout smp avdd avss

* sampling switch
* 20 um: ron 793 ohm um at ss_cold (ron table, source 0 V) gives 40 ohm, under the 50 ohm line; junction on vout kept small for the 30 fF top-plate budget
xms vout gate vin avss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

* boost capacitor
* 1 pF (about 12 times the gate load) keeps the bootstrap loss near 8%; top plate on the floating node
xcb ctop cbot sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* hold: recharge the capacitor
* 2 um: recharges 1 pF in a few ns (ron table, source 0 V)
xmc1 cbot smpb avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um pmos with its well on ctop, so the junction stays off while ctop is above avdd
xmc2 ctop gate avdd ctop sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold: pull the gate down
* the upper device keeps the lower one's drain below avdd while the gate is boosted
xmo1 gate avdd off avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2 off smpb avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* track: join the capacitor to the gate
* 4 um charges the 90 fF gate node in well under 1 ns (delay table, 100 fF); hvt because it
* holds off avdd across the gate in power-down, where a pfet_01v8 leaks 40 nA/um at ff_hot
xmp gate ctrl ctop ctop sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx1 ctrl smp avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* start-up device and the keeper that holds ctrl on vin once the gate is boosted
xmxs ctrl smp cbot avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxg ctrl gate cbot avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track: capacitor bottom to the input
* 4 um settles 1 pF from the 200 ohm source well inside the track phase
xmin cbot gate vin avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control inverter
xinvn smpb smp avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp smpb smp avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bootstrap_switch
