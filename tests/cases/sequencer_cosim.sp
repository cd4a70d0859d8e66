sequencer through d_cosim with a constant comparator output

* The test runs this deck beside a copy of the sequencer subcircuit whose
* library path has $ROOT replaced.
.include sequencer.spice

* vdd below 1.8 shows that the output bridges follow it
.param vdd=1.7

* clock-to-output delay, as the routed sequencer's timing report gives it
.param sequencer_delay=2n

* clock, pd and comparator
* pd falls between the fourth rising edge at 218.75 ns and the falling one.
vclk clk 0 pulse(0 {vdd} 31.2n 0.1n 0.1n 31.15n 62.5n)
vpd pd 0 pwl(0 0 10n 0 10.1n {vdd} 200n {vdd} 200.1n 0)
vcmp cmp 0 {vdd}

xsequencer clk pd cmp smp az iso cmpen dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 rph1 rph2 rph3 rph4 rph5 rph6 rph7 rph8 gph1 gph2 gph3 gph4 gph5 gph6 gph7 gph8 rpl1 rpl2 rpl3 rpl4 rpl5 rpl6 rpl7 rpl8 gpl1 gpl2 gpl3 gpl4 gpl5 gpl6 gpl7 gpl8 rnh1 rnh2 rnh3 rnh4 rnh5 rnh6 rnh7 rnh8 gnh1 gnh2 gnh3 gnh4 gnh5 gnh6 gnh7 gnh8 rnl1 rnl2 rnl3 rnl4 rnl5 rnl6 rnl7 rnl8 gnl1 gnl2 gnl3 gnl4 gnl5 gnl6 gnl7 gnl8 sequencer

.control
set num_threads=1
save clk pd smp az iso cmpen dvalid dout9 dout5 dout0 rph1 gph1 rpl1 gpl1 gph8 rnl1 gnl1 rnl8 gnl8
tran 0.1n 3u

* control edges of the first conversion
meas tran smp_rise when v(smp)=0.85 rise=1
meas tran az_rise when v(az)=0.85 rise=1
meas tran az_fall when v(az)=0.85 fall=1
meas tran smp_fall when v(smp)=0.85 fall=1
meas tran iso_rise when v(iso)=0.85 rise=1
meas tran cmpen_rise when v(cmpen)=0.85 rise=1
meas tran cmpen_fall when v(cmpen)=0.85 fall=1
meas tran iso_fall when v(iso)=0.85 fall=1
meas tran dvalid_rise when v(dvalid)=0.85 rise=1
meas tran dvalid_fall when v(dvalid)=0.85 fall=1
meas tran dvalid_rise2 when v(dvalid)=0.85 rise=2
meas tran clk_rise when v(clk)=0.85 rise=10
meas tran output_high max v(dvalid)

* drivers in reset, after the last step and back at sampling
meas tran reset_rph1 find v(rph1) at=100n
meas tran reset_gpl1 find v(gpl1) at=100n
meas tran last_rph1 find v(rph1) at=1572.5n
meas tran last_gph1 find v(gph1) at=1572.5n
meas tran last_rnl1 find v(rnl1) at=1572.5n
meas tran last_gnl1 find v(gnl1) at=1572.5n
meas tran last_gph8 find v(gph8) at=1572.5n
meas tran last_rnl8 find v(rnl8) at=1572.5n
meas tran last_gnl8 find v(gnl8) at=1572.5n
meas tran last_gpl1 find v(gpl1) at=1572.5n
meas tran back_rph1 find v(rph1) at=1602.5n
meas tran back_gnl1 find v(gnl1) at=1602.5n
meas tran code_dout9 find v(dout9) at=1612.5n
meas tran code_dout5 find v(dout5) at=1612.5n
meas tran code_dout0 find v(dout0) at=1612.5n
meas tran reset_dout9 find v(dout9) at=1512.5n
.endc

.end
