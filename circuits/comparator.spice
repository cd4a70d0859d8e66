.subckt comparator inp inn vcm az iso clkc vbp outp outn avdd avss

* isolation control, break before make
xisob_p isob iso avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, hvt for power-down leakage
xisob_n isob iso avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xshort_p1 short_s iso avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xshort_p2 short isog short_s avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xshort_n1 short iso avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xshort_n2 short isog avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xisog_p1 isog_s isob avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xisog_p2 isog short isog_s avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xisog_n1 isog isob avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xisog_n2 isog short avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length

* auto-zero complement
xazb_p azb az avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, hvt for power-down leakage
xazb_n azb az avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length

* isolation and vcm switches
* Both switches are nmos only. The vcm switch injects onto a node that the top plate absorbs
* once isolation closes, and a top plate far above vcm only clips the preamplifier side.
xiso_a gate_a isog inp avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron.csv nfet at 0.6 V, ss_cold; 3.1 kohm, 0.2 ns on the preamplifier gate
xiso_b gate_b isog inn avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xiso_a
xshort_a gate_a short vcm avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron.csv nfet at 0.6 V, ss_cold; 3.1 kohm
xshort_b gate_b short vcm avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xshort_a

* first stage
xtail1 tail1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um from vbp, 10 uA
xin1_a pre_a gate_a tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gmid.csv lvt L=0.5 tt vgs 0.4 V, 0.24 uA/um; offset stored, area for 1/f noise
xin1_b pre_b gate_b tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xin1_a
xload1_a pre_a avss avss sky130_fd_pr__res_high_po_0p35 l=124 $ 124 kohm, 0.6 V at 5 uA; ac bench gain 6.0 and 58 MHz at tt
xload1_b pre_b avss avss sky130_fd_pr__res_high_po_0p35 l=124 $ matches xload1_a

* first stage offset storage
xstore_a hold_a pre_a sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ 150 fF, seven times the second stage gate with its miller share, 0.87 of the signal
xstore_b hold_b pre_b sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ matches xstore_a

* second stage bias
xnbias_p nbias vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of the vbp diode, 1.5 uA with its drain at 0.7 V
xnbias_n nbias nbias avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, 0.69 V at tt

* second stage
xtail2 tail2 nbias avss avss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies of xnbias_n, 6.6 uA
xin2_a amp_a hold_a tail2 avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gmid.csv nfet L=0.5 tt, 0.8 uA/um, gm/id 19; 3.4 mV a pair, stored to 1/(1 + gain)
xin2_b amp_b hold_b tail2 avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xin2_a
xload2_a amp_a avdd avss sky130_fd_pr__res_high_po_0p35 l=172 $ 170 kohm, 0.57 V at 3.3 uA; ac bench gain 9.2 and 46 MHz overall at tt
xload2_b amp_b avdd avss sky130_fd_pr__res_high_po_0p35 l=172 $ matches xload2_a

* second stage offset storage
* Auto-zero ties each second stage gate to its own drain, so its offset lands on the storage
* capacitors. The pmos is hvt because a regular one leaked the stored charge whenever the latch
* lifted a starved amp node above avdd.
xzero_pa hold_a azb amp_a avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ss_cold: holds settle within 0.02 mV in the 280 ns auto-zero after a saturated frame; 0.42 um left 2 mV
xzero_pb hold_b azb amp_b avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xzero_pa
xzero_na hold_a az amp_a avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xzero_pa, takes its opposite injection
xzero_nb hold_b az amp_b avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xzero_na

* kick cancellation
* The latch gates pull the amp nodes down as the latch evaluates and lift them up to 0.7 V above
* avdd as it resets. Coupling clkc in with the opposite sign keeps them within 0.25 V of avdd at
* every corner.
xkick_a amp_a clkc sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2.6 fF, smallest side drawn; larger ones overcompensate
xkick_b amp_b clkc sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ matches xkick_a

* dynamic latch
xtail tail clkc avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ current-limited, 0.9 ns to decide at tt; a minimum-length tail decided in 0.2 ns, too fast for the default time step
xlatch_in_a drain_a amp_a tail avss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch bench 9.8 mV sigma, 0.2 mV after the stages' gain of 55
xlatch_in_b drain_b amp_b tail avss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlatch_in_a
xcross_na latch_a latch_b drain_a avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch bench offset unchanged at three and six times the area
xcross_nb latch_b latch_a drain_b avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xcross_na
xcross_pa latch_a latch_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch bench offset unchanged at three and six times the area
xcross_pb latch_b latch_a avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xcross_pa
xreset_a latch_a clkc avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, minimum length
xreset_b latch_b clkc avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, minimum length
xreset_da drain_a clkc avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, minimum length
xreset_db drain_b clkc avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, minimum length

* latch output inverters, equal loads whatever the sr latch holds
xset_p set latch_a avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, hvt for power-down leakage
xset_n set latch_a avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xclear_p clear latch_b avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, hvt for power-down leakage
xclear_n clear latch_b avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length

* sr latch, holds while set and clear are low
xq_p1 q_s clear avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xq_p2 q qb q_s avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xq_n1 q clear avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xq_n2 q qb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xqb_p1 qb_s set avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xqb_p2 qb q qb_s avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xqb_n1 qb set avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xqb_n2 qb q avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length

* outputs
xoutp_p outp qb avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay.csv ss_cold 20 fF, hvt for power-down leakage
xoutp_n outp qb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay.csv ss_cold 20 fF, 0.07 ns
xoutn_p outn q avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay.csv ss_cold 20 fF, hvt for power-down leakage
xoutn_n outn q avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay.csv ss_cold 20 fF, 0.07 ns

.ends comparator
