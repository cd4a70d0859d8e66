* The sequencer must never raise r and g together: the vref and ground switches would both close.

.subckt dac_driver out r g vref vcm avdd avss weight=1

* switch widths: ron times weight x 133 fF at most 2.5 ns at ss_cold, 3 ns budget less wiring
.param wref = {max(0.42, 0.8*weight)}
.param wgnd = {max(0.42, 0.045*weight)}
.param wcmn = {max(0.42, 0.18*weight)}
.param wcmp = {max(0.42, 0.09*weight)}

* vref switch
* lvt at its minimum length, because its gate drive is vref alone. At ss_cold a regular 35 um device
* slewed the 64-unit group from ground to vref for over 30 ns. 51 um of lvt bring it within 0.02 LSB
* 15 ns after the select.
xsr out pg vref vref sky130_fd_pr__pfet_01v8_lvt w={wref} l=0.35 ad={0.29*wref} as={0.29*wref} pd={2*wref+0.58} ps={2*wref+0.58}

* ground switch
* 793 ohm um at ss_cold (ron table, 0 V): 2.9 um on the 64-unit capacitor
xsg out ng avss avss sky130_fd_pr__nfet_01v8 w={wgnd} l=0.15 ad={0.29*wgnd} as={0.29*wgnd} pd={2*wgnd+0.58} ps={2*wgnd+0.58}

* vcm transmission gate
* nmos 3.1 kohm um at ss_cold (ron table, 0.6 V) carries it there; the pmos helps at tt and ff only
xsmn out mg vcm avss sky130_fd_pr__nfet_01v8 w={wcmn} l=0.15 ad={0.29*wcmn} as={0.29*wcmn} pd={2*wcmn+0.58} ps={2*wcmn+0.58}
xsmp out mgb vcm avdd sky130_fd_pr__pfet_01v8 w={wcmp} l=0.15 ad={0.29*wcmp} as={0.29*wcmp} pd={2*wcmp+0.58} ps={2*wcmp+0.58}

* break-before-make
* each switch turns on only after its select has been high for two slow inverter delays, and turns off
* one gate after the select falls, so no two switches of a driver overlap. The delay inverters
* have l = 0.5 um for about 0.3 ns a stage at ss_cold (delay table, scaled by length). With the
* 2 um nand the 51 um vref switch gate falls 0.78 ns after r rises at ss_cold, 0.07 ns later than
* the 35 um regular gate did, and a 4 um nand is no faster.
* The logic pmos devices are hvt, as in the kit's standard cells: a minimum-length pfet_01v8
* leaks about 40 nA/um at ff and 85 C, which put 8 uA on avdd in power-down.

* ref enable
xref_d1n ref_inb r avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref_d1p ref_inb r avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref_d2n ref_ind ref_inb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref_d2p ref_ind ref_inb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref_nn1 pg r ref_nx avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_nn2 ref_nx ref_ind avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_np1 pg r avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_np2 pg ref_ind avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gnd enable
xgnd_d1n gnd_inb g avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgnd_d1p gnd_inb g avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgnd_d2n gnd_ind gnd_inb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgnd_d2p gnd_ind gnd_inb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgnd_nn1 ngb g gnd_nx avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnd_nn2 gnd_nx gnd_ind avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnd_np1 ngb g avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnd_np2 ngb gnd_ind avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cm enable
xcm_d1n cm_inb cm avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcm_d1p cm_inb cm avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcm_d2n cm_ind cm_inb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcm_d2p cm_ind cm_inb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcm_nn1 mgb cm cm_nx avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_nn2 cm_nx cm_ind avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_np1 mgb cm avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_np2 mgb cm_ind avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm select
xcmn1 cm r avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, minimum size
xcmn2 cm g avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic, minimum size
xcmp1 cmy r avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, minimum size
xcmp2 cm g cmy avdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic, minimum size

* gate polarities
xgi1 ng ngb avss avss sky130_fd_pr__nfet_01v8 w={max(0.42, 0.02*weight)} l=0.15 ad=0.2 as=0.2 pd=2 ps=2 $ grows with the switch it drives, 0.02 um a unit
xgi2 ng ngb avdd avdd sky130_fd_pr__pfet_01v8_hvt w={max(0.84, 0.04*weight)} l=0.15 ad=0.4 as=0.4 pd=3 ps=3 $ twice the nmos
xmi1 mg mgb avss avss sky130_fd_pr__nfet_01v8 w={max(0.42, 0.02*weight)} l=0.15 ad=0.2 as=0.2 pd=2 ps=2 $ grows with the switch it drives, 0.02 um a unit
xmi2 mg mgb avdd avdd sky130_fd_pr__pfet_01v8_hvt w={max(0.84, 0.04*weight)} l=0.15 ad=0.4 as=0.4 pd=3 ps=3 $ twice the nmos

.ends dac_driver
