.subckt comparator inp inn vcm az iso clkc vbp outp outn avdd avss

* isolation control, break before make
xisob_p isob iso avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, minimum length
xisob_n isob iso avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xshort_p1 short_s iso avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xshort_p2 short isog short_s avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xshort_n1 short iso avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xshort_n2 short isog avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xisog_p1 isog_s isob avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xisog_p2 isog short isog_s avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xisog_n1 isog isob avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xisog_n2 isog short avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length

* isolation and vcm switches
* Both switches are nmos only. The vcm switch injects onto a node that the top plate absorbs
* once isolation closes, and a top plate far above vcm only clips the preamplifier side.
xiso_a gate_a isog inp avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron.csv nfet at 0.6 V, ss_cold; 3.1 kohm, 0.2 ns on the preamplifier gate
xiso_b gate_b isog inn avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xiso_a
xshort_a gate_a short vcm avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron.csv nfet at 0.6 V, ss_cold; 3.1 kohm
xshort_b gate_b short vcm avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xshort_a

* preamplifier
xtail tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um from vbp, 10 uA
xin_a pre_a gate_a tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gmid.csv lvt L=0.5 tt vgs 0.4 V, 0.27 uA/um, gm/id 14.6
xin_b pre_b gate_b tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xin_a
xload_a pre_a avss avss sky130_fd_pr__res_high_po_0p35 l=134 $ 130 kohm, gain near 10 at 73 uS
xload_b pre_b avss avss sky130_fd_pr__res_high_po_0p35 l=134 $ matches xload_a

* offset storage, latch side reset to vcm
xstore_a latch_a pre_a sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, about eight times the latch gate
xstore_b latch_b pre_b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xstore_a
xzero_a latch_a az vcm avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, least injection
xzero_b latch_b az vcm avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xzero_a

* kick cancellation
* The latch gates kick the floating latch side down by about a volt when the latch resets.
* Below about -0.3 V the reset switches conduct and the stored offset leaks away, so clkb,
* which moves against the latch tail, is coupled in to cancel part of the kick.
xcancel_a latch_a clkb sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, about half the latch gate charge over a supply step
xcancel_b latch_b clkb sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ matches xcancel_a

* latch clock
xclkb_p clkb clkc avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay.csv ss_cold 20 fF, 0.1 ns
xclkb_n clkb clkc avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay.csv ss_cold 20 fF, 0.07 ns

* dynamic latch
xlt lt clkb avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, twice the input width's current at full overdrive
xli_a drain_a latch_a lt avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2, latch offset under a tenth after the preamplifier
xli_b drain_b latch_b lt avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xli_a
xcp_a set clear drain_a avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, matching over speed
xcp_b clear set drain_b avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xcp_a
xcn_a set clear avss avss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um2 against the latch offset
xcn_b clear set avss avss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xcn_a
xrs_a set clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, minimum length
xrs_b clear clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, minimum length
xrd_a drain_a clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, minimum length
xrd_b drain_b clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, minimum length

* sr latch, holds while set and clear are reset low
xq_p1 q_s clear avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xq_p2 q qb q_s avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xq_n1 q clear avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xq_n2 q qb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xqb_p1 qb_s set avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xqb_p2 qb q qb_s avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor, series pair twice the inverter
xqb_n1 qb set avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length
xqb_n2 qb q avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic, minimum length

* outputs
xoutp_p outp qb avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay.csv ss_cold 20 fF, 0.1 ns
xoutp_n outp qb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay.csv ss_cold 20 fF, 0.07 ns
xoutn_p outn q avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay.csv ss_cold 20 fF, 0.1 ns
xoutn_n outn q avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay.csv ss_cold 20 fF, 0.07 ns

.ends comparator
