.subckt sequencer clk pd cmp smp az iso cmpen dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 rph1 rph2 rph3 rph4 rph5 rph6 rph7 rph8 gph1 gph2 gph3 gph4 gph5 gph6 gph7 gph8 rpl1 rpl2 rpl3 rpl4 rpl5 rpl6 rpl7 rpl8 gpl1 gpl2 gpl3 gpl4 gpl5 gpl6 gpl7 gpl8 rnh1 rnh2 rnh3 rnh4 rnh5 rnh6 rnh7 rnh8 gnh1 gnh2 gnh3 gnh4 gnh5 gnh6 gnh7 gnh8 rnl1 rnl2 rnl3 rnl4 rnl5 rnl6 rnl7 rnl8 gnl1 gnl2 gnl3 gnl4 gnl5 gnl6 gnl7 gnl8

* input bridges
ainputs [clk pd cmp] [clk_d pd_d cmp_d] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic
* The library holds the Verilated rtl and is built by make cosim. signoff
* replaces $ROOT by the project's root. To run a deck by hand, write a copy
* of this file with $ROOT replaced by the absolute path of the work tree.
* The output list follows the wrapper's five 16-bit words, top bit first,
* and ends in one spare bit.
alogic [clk_d pd_d cmp_d] [ smp_d az_d iso_d cmpen_d dvalid_d dout9_d dout8_d dout7_d dout6_d
+ dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d rph1_d rph2_d rph3_d rph4_d rph5_d rph6_d rph7_d
+ rph8_d gph1_d gph2_d gph3_d gph4_d gph5_d gph6_d gph7_d gph8_d rpl1_d rpl2_d rpl3_d rpl4_d rpl5_d
+ rpl6_d rpl7_d rpl8_d gpl1_d gpl2_d gpl3_d gpl4_d gpl5_d gpl6_d gpl7_d gpl8_d rnh1_d rnh2_d rnh3_d
+ rnh4_d rnh5_d rnh6_d rnh7_d rnh8_d gnh1_d gnh2_d gnh3_d gnh4_d gnh5_d gnh6_d gnh7_d gnh8_d rnl1_d
+ rnl2_d rnl3_d rnl4_d rnl5_d rnl6_d rnl7_d rnl8_d gnl1_d gnl2_d gnl3_d gnl4_d gnl5_d gnl6_d gnl7_d
+ gnl8_d spare_d] sequencer_logic
* Every output crosses half supply sequencer_delay after the clk pin does. The
* input bridge, the model's delay and half of the output bridges' 0.3 ns ramp add
* up to it, and the 180 ps taken off covers the two bridges. The decks take
* sequencer_delay from the routed sequencer's timing report.
.model sequencer_logic d_cosim simulation="$ROOT/build/cosim/sequencer.so" delay={sequencer_delay - 180p}

* output bridges
aoutputs [ smp_d az_d iso_d cmpen_d dvalid_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d
+ dout2_d dout1_d dout0_d rph1_d rph2_d rph3_d rph4_d rph5_d rph6_d rph7_d rph8_d gph1_d gph2_d
+ gph3_d gph4_d gph5_d gph6_d gph7_d gph8_d rpl1_d rpl2_d rpl3_d rpl4_d rpl5_d rpl6_d rpl7_d rpl8_d
+ gpl1_d gpl2_d gpl3_d gpl4_d gpl5_d gpl6_d gpl7_d gpl8_d rnh1_d rnh2_d rnh3_d rnh4_d rnh5_d rnh6_d
+ rnh7_d rnh8_d gnh1_d gnh2_d gnh3_d gnh4_d gnh5_d gnh6_d gnh7_d gnh8_d rnl1_d rnl2_d rnl3_d rnl4_d
+ rnl5_d rnl6_d rnl7_d rnl8_d gnl1_d gnl2_d gnl3_d gnl4_d gnl5_d gnl6_d gnl7_d gnl8_d ]
+ [ smp az iso cmpen dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 rph1 rph2
+ rph3 rph4 rph5 rph6 rph7 rph8 gph1 gph2 gph3 gph4 gph5 gph6 gph7 gph8 rpl1 rpl2 rpl3 rpl4 rpl5
+ rpl6 rpl7 rpl8 gpl1 gpl2 gpl3 gpl4 gpl5 gpl6 gpl7 gpl8 rnh1 rnh2 rnh3 rnh4 rnh5 rnh6 rnh7 rnh8
+ gnh1 gnh2 gnh3 gnh4 gnh5 gnh6 gnh7 gnh8 rnl1 rnl2 rnl3 rnl4 rnl5 rnl6 rnl7 rnl8 gnl1 gnl2 gnl3
+ gnl4 gnl5 gnl6 gnl7 gnl8 ] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=0.3n t_fall=0.3n

.ends
