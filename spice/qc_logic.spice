* qc_logic: sequencer and decoder RTL in Icarus through d_cosim, with kit buffers on the outputs into the analog

.subckt qc_logic clk rstn start len1 len0 chop bs int_rst busy done inv dvalid
+ dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd vss

* INPUT BRIDGES
* Threshold at mid-supply; the digital side sees each crossing 1 ns later.
ain [clk rstn start len1 len0 chop bs] [dclk drstn dstart dlen1 dlen0 dchop dbs] qc_logic_in
.model qc_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* SEQUENCER AND DECODER
* The path is relative to the folder that ngspice runs in; the bench links
* build/cosim/qc_logic.vvp there, because ngspice lowers the case of sim_args.
alogic [dclk drstn dstart dlen1 dlen0 dchop dbs] [dint_rst dbusy ddone dinv ddvalid ddout20 ddout19 ddout18 ddout17 ddout16 ddout15 ddout14 ddout13 ddout12 ddout11 ddout10 ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0] qc_logic_vvp
.model qc_logic_vvp d_cosim simulation="ivlng" sim_args=["qc_logic.vvp"] delay=1n

* OUTPUT BRIDGES
* The high level follows the corner's .param vdd, not the vdd node, so it
* stays put during a supply ramp; the kit buffers restore the real rails.
aout [dint_rst dbusy ddone dinv] [int_rst_in busy_in done_in inv_in] qc_logic_out
.model qc_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* OUTPUT BUFFERS
xint_rst int_rst int_rst_in vdd vss sg13g2_buf_1
xbusy busy busy_in vdd vss sg13g2_buf_1
xdone done done_in vdd vss sg13g2_buf_1
xinv inv inv_in vdd vss sg13g2_buf_1

* OUTPUT WORD
* DOUT and DVALID go to pins, not into the analog, so they leave through the bridge alone.
aword [ddvalid ddout20 ddout19 ddout18 ddout17 ddout16 ddout15 ddout14 ddout13 ddout12 ddout11 ddout10 ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0] [dvalid dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] qc_logic_out

.ends qc_logic
