* qc_logic: sequencer RTL in Icarus through d_cosim, with kit buffers on its outputs

.subckt qc_logic clk rstn start len1 len0 int_rst busy done vdd vss

* INPUT BRIDGES
* Threshold at mid-supply; the digital side sees each crossing 1 ns later.
ain [clk rstn start len1 len0] [dclk drstn dstart dlen1 dlen0] qc_logic_in
.model qc_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* SEQUENCER
* The path is relative to the folder that ngspice runs in; the bench links
* build/cosim/qc_ctrl.vvp there, because ngspice lowers the case of sim_args.
actrl [dclk drstn dstart dlen1 dlen0] [dint_rst dbusy ddone] qc_ctrl_vvp
.model qc_ctrl_vvp d_cosim simulation="ivlng" sim_args=["qc_ctrl.vvp"] delay=1n

* OUTPUT BRIDGES
* The high level follows the corner's .param vdd, not the vdd node, so it
* stays put during a supply ramp; the kit buffers restore the real rails.
aout [dint_rst dbusy ddone] [int_rst_in busy_in done_in] qc_logic_out
.model qc_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* OUTPUT BUFFERS
xint_rst int_rst int_rst_in vdd vss sg13g2_buf_1
xbusy busy busy_in vdd vss sg13g2_buf_1
xdone done done_in vdd vss sg13g2_buf_1

.ends qc_logic
