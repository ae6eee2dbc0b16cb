int1_settle: first integrator's full-scale transfer step against its final value

* SUPPLY
* The supply ramps up in 1 us from zero, so no operating point is solved with the clock
* generators' latches undecided (a 0.5 us ramp stopped at ss_cold with "timestep too small"
* on the reset buffer's output). The sequence starts 10 us later, once the bias and OTA1's
* gate filter capacitor have settled, as in the macro before a conversion.
Vdd vdd 0 pwl(0 0 1u {vdd})

* FIXTURE
* Clock generator, bias, excitation at BASE = 30 and the element: Cx = 2.03 pF against
* Coff = 2.00 pF with bs held at 0 puts 0.28 pC into Cint1 each cycle, so the second
* cycle's transfer steps OUT1 about 185 mV from its auto-zero level: the largest step
* within the state's +-0.2 V. Cx is a cap_cmim here, so that the charge, a ratio of MIM
* capacitors, gives the same step at every cap corner. 0.5 pF stands for Cs2 into OTA2's
* virtual ground.
* filt rises with the end of the reset cycle, as the sequencer's busy does in the macro.
.subckt settle_fixture clk rst filt out1 vdd
ibias vdd ibias 1u
xbias ibias pb nbf filt vdd 0 qc_bias
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 qc_clkgen
rone one vdd 1k
rzero zero 0 1k
xint vg out1 out1 p1 p1b p2 p2b p1d p1db p2d p2db zero one rst nbf pb vdd 0 qc_int1
xexc cxd vg zero one one one one zero p1d p1db p2d p2db vdd 0 qc_exc
xcx vg cxd cap_cmim w=36.735e-6 l=36.735e-6 m=1
rx cxd vg 10g
cp1 cxd 0 5p
cp2 vg 0 5p
xcs2 out1 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1
cstrobe strobe 0 20f
.ends

* 200 KHZ COPY
* Reset for the first cycle; both clocks, the reset and filt come through 1 kOhm with 10 ns edges.
vclka clksa 0 pulse(0 {vdd} 11u 10n 10n 2.49u 5u)
rclka clksa clka 1k
vrsta rstsa 0 pwl(0 0 11.005u 0 11.015u {vdd} 16.005u {vdd} 16.015u 0)
xrsta rsta rstsa vdd 0 sg13g2_buf_1
vfilta filtsa 0 pwl(0 0 16.005u 0 16.015u {vdd})
rfilta filtsa filtra 1k
xfilta filta filtra vdd 0 sg13g2_buf_1
xa clka rsta filta out1a vdd settle_fixture

* FINAL VALUE: THE SAME SEQUENCE WITH PHASES TWICE AS LONG
vclkb clksb 0 pulse(0 {vdd} 11u 10n 10n 4.99u 10u)
rclkb clksb clkb 1k
vrstb rstsb 0 pwl(0 0 11.005u 0 11.015u {vdd} 21.005u {vdd} 21.015u 0)
xrstb rstb rstsb vdd 0 sg13g2_buf_1
vfiltb filtsb 0 pwl(0 0 21.005u 0 21.015u {vdd})
rfiltb filtsb filtrb 1k
xfiltb filtb filtrb vdd 0 sg13g2_buf_1
xb clkb rstb filtb out1b vdd settle_fixture

.save v(out1a) v(out1b) v(xa.vg)
.tran 20n 41.1u 0 200n uic

* second cycle: p1 ends near 23.5 us, p2 near 26 us (41 us in the slow copy)
.meas tran vaz find v(out1a) at=23.49u
.meas tran va find v(out1a) at=25.99u
.meas tran vb find v(out1b) at=40.99u
.meas tran step_mV param='(va-vaz)*1e3'
.meas tran err_mV param='abs(va-vb)*1e3'

* The step against its charge: two transfers of VDD (Cx - Coff + Cref) into Cint1, all four
* MIM, so 2 x 0.23 pF / 3 pF of VDD at every corner. A switch on the wrong phase leaves no
* step, or a railed one, and the settling figure above would then say nothing.
.meas tran step_ratio param='-(va-vaz)/(2*vdd*0.23/3.0)'

* VG AND OUT1 AT THE PLATE EDGES OF THE SECOND CYCLE
* p2d rises near 23.55 us, p1d near 26.1 us; VG is read just before each edge
.meas tran vg_p2 find v(xa.vg) at=23.5u
.meas tran vg_p2_min min v(xa.vg) from=23.5u to=24.5u
.meas tran vg_p2_max max v(xa.vg) from=23.5u to=24.5u
.meas tran vg_p1 find v(xa.vg) at=26.0u
.meas tran vg_p1_min min v(xa.vg) from=26.0u to=27.0u
.meas tran vg_p1_max max v(xa.vg) from=26.0u to=27.0u
.meas tran out1_max max v(out1a) from=23.5u to=24.5u
.meas tran vg_p2_dip_mV param='(vg_p2-vg_p2_min)*1e3'
.meas tran vg_p2_rise_mV param='(vg_p2_max-vg_p2)*1e3'
.meas tran vg_p1_dip_mV param='(vg_p1-vg_p1_min)*1e3'
.meas tran vg_p1_rise_mV param='(vg_p1_max-vg_p1)*1e3'
* OUT1 steps down here, so its rise above the auto-zero level is the overshoot
.meas tran out1_over_mV param='(out1_max-vaz)*1e3'
.end
