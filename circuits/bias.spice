.subckt bias ibias pd vbp avdd avss

* power-down inverter
xpd_p pdb pd avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, minimum length, hvt for power-down leakage
xpd_n pdb pd avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length

* input diode
xopen ibias pdb nbias avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron.csv nfet at 0.6 to 0.9 V source; drops 17 mV at tt and 80 mV at ss_cold, 5 uA
xdiode nbias nbias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gmid.csv nfet L=1 ss -40 C vgs 0.75 to 0.8 V, 2.5 uA/um
xclamp_n nbias pd avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamp, minimum size

* pmos diode for every consumer
xmirror vbp nbias avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xdiode
xdiode_p vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gmid.csv pfet L=1 ss -40 C vgs 1.2 to 1.25 V, 0.5 uA/um
xclamp_p vbp pdb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, minimum length

* wake-up boost
* The mirror alone slews every consumer's gate from avdd at 5 uA. An extra fourfold sink works
* until a small copy of vbp's current outgrows a fixed fraction of the diode current, then the
* inverter turns it off. In the vcm_loop bench at ss_cold vbp settles within 2 mV in 41 ns with
* the boost and in 137 ns without it.
xsense sense vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA when vbp has settled
xsink sense nbias avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1 uA, half of xsense's share
xreset sense pd avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamp, minimum size
xboost_p boost sense avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, minimum length
xboost_n boost sense avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xgate vbp boost sink avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron.csv nfet at 0.6 V source, 1.6 kohm
xextra sink nbias avss avss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four copies of xdiode, 20 uA

.ends bias
