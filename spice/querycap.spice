* querycap: capacitance-to-digital macro, the leaf cells joined

.subckt querycap vdd vss ibias clk rstn start len1 len0 chop base5 base4 base3 base2 base1 base0
+ cxd cxs bs busy done dvalid
+ dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0

* SEQUENCER AND DECODER
xlogic clk rstn start len1 len0 chop bsi int_rst busy done inv dvalid
+ dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd vss qc_logic

* CLOCK PHASES AND BIAS
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss qc_clkgen
* OTA1's starving gate is filtered while a conversion runs (busy high) and follows
* the diode directly while the macro is idle, so the bias settles at power-up.
xbias ibias pb nbf busy vdd vss qc_bias

* EXCITATION AND FIRST INTEGRATOR
* The sensed plate (cxs) is the first integrator's virtual ground. Through a chopped conversion's
* second half inv reverses the plates' sense; qc_exc latches it only while p2d is low.
xexc cxd cxs base5 base4 base3 base2 base1 base0 inv p1d p1db p2d p2db vdd vss qc_exc
xint1 cxs out1 out1 p1 p1b p2 p2b p1d p1db p2d p2db bsi bsbi int_rst nbf pb vdd vss qc_int1

* SECOND INTEGRATOR AND COMPARATOR
xint2 out1 out2 out2 ref2 p1 p1b p2 p2b p1d p1db p2d p2db bsi bsbi int_rst ibias vdd vss qc_int2
xcmp out2 ref2 strobe p2 p2d bsi bsbi vdd vss qc_cmp

* BS PIN
xbs bs bsi vdd vss sg13g2_buf_1

* ESTIMATED WIRE LOADS
* The wires between the leaf cells, for the floorplan of the cells side by side, about
* 0.2 fF/um of minimum metal. qc_int1's own wiring, up to its ports, comes from its
* extraction; these stand for the top level, which is not drawn yet.
cw_cxs cxs vss 40f
cw_out1 out1 vss 20f
cw_out2 out2 vss 10f
cw_ref2 ref2 vss 10f
cw_p1 p1 vss 30f
cw_p1b p1b vss 30f
cw_p2 p2 vss 30f
cw_p2b p2b vss 30f
cw_p1d p1d vss 40f
cw_p1db p1db vss 40f
cw_p2d p2d vss 40f
cw_p2db p2db vss 40f
cw_strobe strobe vss 10f
cw_bs bsi vss 20f
cw_bsb bsbi vss 20f
cw_rst int_rst vss 30f
cw_inv inv vss 30f
cw_nb ibias vss 30f
cw_nbf nbf vss 20f
cw_pb pb vss 10f

.ends querycap
