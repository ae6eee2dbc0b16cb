* int1_fixture: the first integrator's transfer fixture that int1_settle and int1_step share.
* Included by both decks after their title; their runs set period and sense with alterparam.

* SUPPLY
* The supply ramps up in 1 us from zero, so no operating point is solved with the clock
* generators' latches undecided (a 0.5 us ramp stopped at ss_cold with "timestep too small"
* on the reset buffer's output). The sequence starts 10 us later, once the bias and OTA1's
* gate filter capacitor have settled, as in the macro before a conversion.
Vdd vdd 0 pwl(0 0 1u {vdd})

* RUN PARAMETERS
* period: the clock period, 5 us, then 10 us for the final value on the same fixture.
* sense: 0 for INV low with bs low, 1 for INV high with bs high.
.param period=5u
.param sense=0

* FIXTURE
* Clock generator, bias, excitation at BASE = 30 and the element: Cx = 2.03 pF against
* Coff = 2.00 pF with bs held at 0 puts VDD (Cx - Coff + Cref) = VDD x 0.23 pF into Cint1
* each cycle, so the second cycle's transfer steps OUT1 about 185 mV down from its auto-zero
* level: the largest step within the state's +-0.2 V. With INV high the element and the
* baseline step the other way, and bs held at 1 turns Cref's charge with them, so the same
* element gives -VDD x 0.23 pF a cycle and OUT1 steps up by as much. A negative step of that
* size needs bs = 1 in the loop too, since |Cx - Coff| stays below Cref. Cx is a cap_cmim
* here, so that the charge, a ratio of MIM capacitors, gives the same step at every cap
* corner. 0.5 pF stands for Cs2 into OTA2's virtual ground.
ibias vdd ibias 1u
xbias ibias pb nbf filt vdd 0 qc_bias
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 qc_clkgen
rone one vdd 1k
rzero zero 0 1k
xint vg out1 out1 p1 p1b p2 p2b p1d p1db p2d p2db bs bsb rst nbf pb vdd 0 qc_int1
xexc cxd vg zero one one one one zero inv p1d p1db p2d p2db vdd 0 qc_exc
xcx vg cxd cap_cmim w=36.735e-6 l=36.735e-6 m=1
rx cxd vg 10g
cp1 cxd 0 5p
cp2 vg 0 5p
xcs2 out1 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1
cstrobe strobe 0 20f

* SENSE, STATIC THROUGH A RUN
* Each level ramps up with the supply, as the logic's would; held at its final value from t = 0,
* the high one stood up to 0.7 V above the rising VDD. With the levels held, the nominal runs at
* ss_cold_bcs stopped with "timestep too small" at 0.36 us on node ibias (make crossings,
* 2026-12-22); with them ramped they run through, while two mismatch samples there still stop
* (Design failures, Chopped mode).
vinv invs 0 pwl(0 0 1u {sense*vdd})
rinv invs inv 1k
vbs bss 0 pwl(0 0 1u {sense*vdd})
rbs bss bs 1k
vbsb bsbs 0 pwl(0 0 1u {(1-sense)*vdd})
rbsb bsbs bsb 1k

* CLOCK, RESET AND FILTER
* Reset for the first cycle; the clock, the reset and filt come through 1 kOhm with 10 ns
* edges. filt rises with the end of the reset cycle, as the sequencer's busy does in the macro.
vclk clks 0 pulse(0 {vdd} 11u 10n 10n {period/2-10e-9} {period})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 11.005u 0 11.015u {vdd} {11.005e-6+period} {vdd} {11.015e-6+period} 0)
xrst rst rsts vdd 0 sg13g2_buf_1
vfilt filts 0 pwl(0 0 {11.005e-6+period} 0 {11.015e-6+period} {vdd})
rfilt filts filtr 1k
xfilt filt filtr vdd 0 sg13g2_buf_1
