int1_offset: first integrator's residual offset after auto-zero, at the corner and at the tester's conditions

* SUPPLIES AND CONDITIONS
* The supply ramps up in 0.5 us from zero. The phases start 10 us later, once the bias
* and OTA1's gate filter capacitor have settled, as in the macro before a conversion.
Vdd vdd 0 pwl(0 0 0.5u {vdd})
vtrim ntrim 0 {vtrim}
vttrim nttrim 0 {ttrim}
vmim nmim 0 {cap_carea / 1.5e-15}
ibias vdd ibias 1u
xbias ibias pb nbf filt vdd 0 qc_bias

* PHASES
* 200 kHz phases from pulse sources through 1 kOhm and kit buffers, with the clock
* generator's order and 40 ns gaps: each cycle starts with p1. The reset covers cycle 0.
vp1 p1s 0 pulse(0 {vdd} 11.04u 10n 10n 2.44u 5u)
vp1d p1ds 0 pulse(0 {vdd} 11.05u 10n 10n 2.44u 5u)
vp2 p2s 0 pulse(0 {vdd} 13.54u 10n 10n 2.44u 5u)
vp2d p2ds 0 pulse(0 {vdd} 13.55u 10n 10n 2.44u 5u)
rp1 p1s p1r 1k
rp1d p1ds p1dr 1k
rp2 p2s p2r 1k
rp2d p2ds p2dr 1k
xp1 p1 p1r vdd 0 sg13g2_buf_1
xp1b p1b p1 vdd 0 sg13g2_inv_1
xp1d p1d p1dr vdd 0 sg13g2_buf_1
xp1db p1db p1d vdd 0 sg13g2_inv_1
xp2 p2 p2r vdd 0 sg13g2_buf_1
xp2b p2b p2 vdd 0 sg13g2_inv_1
xp2d p2d p2dr vdd 0 sg13g2_buf_1
xp2db p2db p2d vdd 0 sg13g2_inv_1
vrst rsts 0 pwl(0 0 11.005u 0 11.015u {vdd} 16.005u {vdd} 16.015u 0)
rrst rsts rstr 1k
xrst rst rstr vdd 0 sg13g2_buf_1
* filt rises with the end of the reset cycle, as the sequencer's busy does in the macro
vfilt filts 0 pwl(0 0 16.005u 0 16.015u {vdd})
rfilt filts filtr 1k
xfilt filt filtr vdd 0 sg13g2_buf_1

* FIRST INTEGRATOR WITH ZERO INPUT CHARGE
* The excitation's plates are held (static phases) and Cref's plate sees 0 in both phases, so
* the only charge that reaches Cint1 is the switches' injection and the auto-zero residue.
* Cp2 = 0, where a given charge moves vg most.
rone one vdd 1k
rzero zero 0 1k
xint vg out1 out1 p1 p1b p2 p2b p1d p1db p2d p2db zero zero rst nbf pb vdd 0 qc_int1
xexc cxd vg zero one one one one zero zero one zero zero one vdd 0 qc_exc
cx cxd vg 2p
rx cxd vg 10g
cp1 cxd 0 5p
xcs2 out1 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1

.save v(out1) v(ntrim) v(nttrim) v(nmim)

.control
* vos = Cint1 dOUT1 / C_VG per cycle, with C_VG = Cx + Coff(30) + Cref. The MIM parts move
* with the corner's cap_carea (the kit's 1.5 fF/um2 at typical) and the bench's 2 pF Cx does
* not. The OTA's own input capacitance is left out, which reads vos slightly high.
tran 20n 31u 0 100n uic
let mim = v(nmim)[0]
let cint1_f = 3.0e-12 * mim
let cvg_f = 2.0e-12 + 2.2e-12 * mim
set cint1 = "$&cint1_f"
set cvg = "$&cvg_f"
echo "mim_scale = $&mim"
meas tran o2 find v(out1) at=25.98u
meas tran o3 find v(out1) at=30.98u
let vos = -$cint1 * (o3 - o2) / $cvg * 1e3
let vt = v(ntrim)[0]
let tt = v(nttrim)[0]
set vtv = "$&vt"
set ttv = "$&tt"
let step = (o3 - o2) * 1e3
echo "out1_step_mV = $&step"
echo "vos_mV = $&vos"
set vos_corner = "$&vos"

* same die at the tester's conditions
alterparam vdd = $vtv
option temp = $ttv
reset
tran 20n 31u 0 100n uic
meas tran t2 find v(out1) at=25.98u
meas tran t3 find v(out1) at=30.98u
let vos_trim = -$cint1 * (t3 - t2) / $cvg * 1e3
let drift = $vos_corner - vos_trim
echo "vos_trim_mV = $&vos_trim"
echo "vos_drift_mV = $&drift"
.endc
.end
