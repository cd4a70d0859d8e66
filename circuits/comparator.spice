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

* latch clock
xclkb_p clkb clkc avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay.csv ss_cold 20 fF, hvt for power-down leakage
xclkb_n clkb clkc avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay.csv ss_cold 20 fF, 0.07 ns

* equalisation pulse
* eq rises as clkc falls and ends when clkb, delayed by an rc, has passed two inverters. Poly and
* mim set the width rather than the transistors, so it tracks the corner less than a gate chain.
xslow_r clkb slow avss sky130_fd_pr__res_high_po_0p35 l=370 $ 370 kohm with xslow_c, eq 9.7 ns at ss_cold, 7.6 ns at tt, 6.3 ns at ff_hot
xslow_c slow avss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, small for the charge it takes every cycle
xlate_p late slow avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, limits the crowbar current on the slow input
xlate_n late slow avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, limits the crowbar current on the slow input
xlateb_p lateb late avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, hvt for power-down leakage
xlateb_n lateb late avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xeq_p1 eq_s clkc avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xeq_p2 eq lateb eq_s avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xeq_n1 eq clkc avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xeq_n2 eq lateb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length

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
xload1_a pre_a avss avss sky130_fd_pr__res_high_po_0p35 l=124 $ 124 kohm, 0.6 V at 5 uA
xload1_b pre_b avss avss sky130_fd_pr__res_high_po_0p35 l=124 $ matches xload1_a
xeq1 pre_a eq pre_b avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron.csv nfet at 0.6 V, ss_cold; 3.1 kohm against 248 kohm

* first stage offset storage
xstore_a hold_a pre_a sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ 150 fF, about four times the second stage gate by hand
xstore_b hold_b pre_b sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ matches xstore_a

* second stage
xtail2 tail2 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.5 uA/um from vbp, 7 uA, which sets the latch inputs low enough for its pair at ss_cold
xin2_a amp_a hold_a tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gmid.csv lvt L=0.5 at 0.44 uA/um, vgs 0.44 V at tt and 0.66 V at ss_cold; offset stored
xin2_b amp_b hold_b tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xin2_a
xload2_a amp_a avss avss sky130_fd_pr__res_high_po_0p35 l=138 $ 138 kohm, 0.47 V at tt, 0.43 to 0.49 V over the corners
xload2_b amp_b avss avss sky130_fd_pr__res_high_po_0p35 l=138 $ matches xload2_a
xeq2 amp_a eq amp_b avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron.csv nfet at 0.6 V, ss_cold; 3.1 kohm against 276 kohm

* second stage offset storage
* Auto-zero ties each second stage gate to its own drain near 0.55 V, where an nmos alone conducts
* at every corner.
xzero_a hold_a az amp_a avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron.csv nfet at 0.6 V, ss_cold; 1.6 kohm
xzero_b hold_b az amp_b avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xzero_a

* dynamic latch, pmos input
* No kick-cancelling capacitors. The tail already pulls the amp nodes down as clkb falls, and
* capacitors from clkb took a saturated amp node to -0.42 V at ss_cold and turned xzero on.
xtail tail clkb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel keeps the fast corner's decision above the time step
xlatch_in_a drain_a amp_a tail avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regular, half the lvt mismatch for the area; gmid.csv 1.3 uA/um at 1.21 V and ss_cold sets the decision time there
xlatch_in_b drain_b amp_b tail avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xlatch_in_a
xcross_pa latch_a latch_b drain_a avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, minimum length
xcross_pb latch_b latch_a drain_b avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xcross_pa
xcross_na latch_a latch_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, minimum length
xcross_nb latch_b latch_a avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xcross_na
xreset_a latch_a clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, minimum length
xreset_b latch_b clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, minimum length
xreset_da drain_a clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, minimum length
xreset_db drain_b clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, minimum length

* latch output inverters, equal loads whatever the sr latch holds
xset_p setb latch_b avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, hvt for power-down leakage
xset_n setb latch_b avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xclear_p clearb latch_a avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, hvt for power-down leakage
xclear_n clearb latch_a avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length

* sr latch, holds while setb and clearb are high
xq_p1 q setb avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, hvt for power-down leakage
xq_p2 q qb avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, hvt for power-down leakage
xq_n1 q setb q_s avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand, series pair twice the inverter
xq_n2 q_s qb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand, series pair twice the inverter
xqb_p1 qb clearb avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, hvt for power-down leakage
xqb_p2 qb q avdd avdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, hvt for power-down leakage
xqb_n1 qb clearb qb_s avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand, series pair twice the inverter
xqb_n2 qb_s q avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand, series pair twice the inverter

* outputs
xoutp_p outp qb avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay.csv ss_cold 20 fF, hvt for power-down leakage
xoutp_n outp qb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay.csv ss_cold 20 fF, 0.07 ns
xoutn_p outn q avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay.csv ss_cold 20 fF, hvt for power-down leakage
xoutn_n outn q avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay.csv ss_cold 20 fF, 0.07 ns

* estimated wire loads
cwpre_a pre_a avss 3f $ about 30 um of metal1 from the pair to its storage capacitor and load
cwpre_b pre_b avss 3f $ matches cwpre_a
cwhold_a hold_a avss 3f $ about 30 um from the storage capacitor to the second stage gate
cwhold_b hold_b avss 3f $ matches cwhold_a
cwamp_a amp_a avss 3f $ about 30 um from the second stage to the latch gate and back to the zero switch
cwamp_b amp_b avss 3f $ matches cwamp_a
cwdrain_a drain_a avss 1f $ about 10 um inside the latch
cwdrain_b drain_b avss 1f $ matches cwdrain_a
cwlatch_a latch_a avss 1f $ about 10 um inside the latch
cwlatch_b latch_b avss 1f $ matches cwlatch_a
cwclkb clkb avss 2f $ about 20 um to the tail and four reset gates
cwsetb setb avss 1f $ about 10 um to the sr latch
cwclearb clearb avss 1f $ matches cwsetb
cwq q avss 1f $ about 10 um inside the sr latch
cwqb qb avss 1f $ matches cwq
cwoutp outp avss 2f $ about 20 um to the edge of the block
cwoutn outn avss 2f $ matches cwoutp

.ends comparator
