ota1_ac: OTA1 DC gain over the output range, loop margins in both phases, AZ switch resistance

* SUPPLY
Vdd vdd 0 {vdd}

* FIXTURES
* Each copy has its own bias diode, its own static phases and its own loads, because the
* current-injected copy swings far more than the others and must not reach them.
* Loads: the element (Cx 2 pF, Rx 10 GOhm, Cp1 5 pF, Cp2), the excitation array at BASE = 30,
* and 0.5 pF standing for Cs2 into OTA2's virtual ground.
.subckt ota1_az vg oa out1 vdd
ibias vdd ibias 1u
xbias ibias pb nbf one vdd 0 qc_bias
rone one vdd 1k
rzero zero 0 1k
xint vg oa out1 one zero zero one one zero zero one zero one zero nbf pb vdd 0 qc_int1
xexc cxd vg zero one one one one zero zero one zero zero one vdd 0 qc_exc
cx cxd vg 2p
rx cxd vg 10g
cp1 cxd 0 5p
cp2 vg 0 5p
xcs2 out1 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1
.ends

* The AZ switch is open in transfer. The level that the auto-zero leaves on vg is held by
* 10 GH across the switch: a short at DC, so OUT1 rests on the trip point whatever leaks
* into vg, and above 1 Hz (its resonance with Cint1) far more than Cint1's impedance.
.subckt ota1_xfer vg oa out1 vdd cp2=5p
ibias vdd ibias 1u
xbias ibias pb nbf one vdd 0 qc_bias
rone one vdd 1k
rzero zero 0 1k
xint vg oa out1 zero one one zero zero one one zero zero one zero nbf pb vdd 0 qc_int1
* The excitation holds its transfer-phase plates (element high, baseline low) with INV and
* p1d high: with p2d high its sense latch would be closed, and an operating point can leave a
* closed latch undecided, with every plate driver half on.
xexc cxd vg zero one one one one zero one one zero zero one vdd 0 qc_exc
cx cxd vg 2p
rx cxd vg 10g
cp1 cxd 0 5p
cp2 vg 0 {cp2}
xcs2 out1 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1
ldc vg out1 10g
.ends

* AUTO-ZERO PHASE
xav vgav oaxav outav vdd ota1_az
vzav outav oaxav dc 0 ac 1
xai vgai oaai outai vdd ota1_az
vsxai oaai nai 0
vsyai nai outai 0
izai 0 nai dc 0 ac 1

* TRANSFER PHASE, CP2 = 5 PF AND 0
xtv vgtv oaxtv outtv vdd ota1_xfer cp2=5p
vztv outtv oaxtv dc 0 ac 1
xti vgti oati outti vdd ota1_xfer cp2=5p
vsxti oati nti 0
vsyti nti outti 0
izti 0 nti dc 0 ac 1
xt0v vgt0v oaxt0v outt0v vdd ota1_xfer cp2=1f
vzt0v outt0v oaxt0v dc 0 ac 1
xt0i vgt0i oat0i outt0i vdd ota1_xfer cp2=1f
vsxt0i oat0i nt0i 0
vsyt0i nt0i outt0i 0
izt0i 0 nt0i dc 0 ac 1

* LEAKAGE INTO VG
* Transfer phase, vg held at the trip point, oa and out1 joined as in the macro.
.subckt ota1_leak vg vdd
ibias vdd ibias 1u
xbias ibias pb nbf one vdd 0 qc_bias
rone one vdd 1k
rzero zero 0 1k
xint vg oa oa zero one one zero zero one one zero zero one zero nbf pb vdd 0 qc_int1
xcs2 oa 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1
.ends
xl vgl vdd ota1_leak
vl vgl 0 dc 0.6

* OPEN-LOOP GAIN
* Both switches off; vg is swept around the trip point that the auto-zero copy settles to.
ibg vdd ibg 1u
xbg ibg pbg nbfg gone vdd 0 qc_bias
rgone gone vdd 1k
rgzero gzero 0 1k
xg vgg oag outg gzero gone gzero gone gzero gone gzero gone gzero gone gzero nbfg pbg vdd 0 qc_int1
vgin vgg 0 dc 0.6
xcsg oag 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1

* AZ SWITCH RESISTANCE
* p1 high; 1 mV across the switch between its two ports, swept over trip +-0.2 V.
ibr vdd ibr 1u
xbr ibr pbr nbfr rone vdd 0 qc_bias
rrone rone vdd 1k
rrzero rzero 0 1k
xr rv1 oar rv2 rone rzero rzero rone rzero rone rzero rone rzero rone rzero nbfr pbr vdd 0 qc_int1
vr rv2 0 dc 0.6
vdr rv1 rv2 dc 1m

.control
op
let trip = v(vgav)
set vtrip = "$&trip"
echo "trip_V = $vtrip"

* OUT1 in the transfer fixture against the trip point
let dout_xfer = (v(outtv) - trip) * 1e3
echo "out1_xfer_offset_mV = $&dout_xfer"

* current from the devices on vg into the source that holds it at the trip point
alter vl dc = $vtrip
op
let leak = i(vl) * 1e9
echo "vg_leak_nA = $&leak"

* gain over the output range
let lo = $vtrip - 4m
let hi = $vtrip + 4m
dc vgin $&lo $&hi 10u
let gain = abs(deriv(v(oag)))
let inrange = abs(v(oag) - $vtrip) le 0.2
let gmask = gain * inrange + 1e9 * (1 - inrange)
let gmin = vecmin(gmask)
let gain_db = 20 * log10(gmin)
let span = vecmax(v(oag)) - vecmin(v(oag))
echo "out_span_V = $&span"
echo "gain_dB = $&gain_db"

* AZ switch resistance over trip +-0.2 V
let rlo = $vtrip - 0.2
let rhi = $vtrip + 0.2
dc vr $&rlo $&rhi 10m
let ron = 1m / abs(i(vdr))
let ronmax = vecmax(ron) / 1e3
echo "ron_az_kohm = $&ronmax"

* loop gains by double injection
ac dec 40 10 1g
let tvaz = -v(oaxav) / v(outav)
let tiaz = -i(vsxai) / i(vsyai)
let taz = (tvaz * tiaz - 1) / (tvaz + tiaz + 2)
let tvt = -v(oaxtv) / v(outtv)
let tit = -i(vsxti) / i(vsyti)
let tt5 = (tvt * tit - 1) / (tvt + tit + 2)
let tvt0 = -v(oaxt0v) / v(outt0v)
let tit0 = -i(vsxt0i) / i(vsyt0i)
let tt0 = (tvt0 * tit0 - 1) / (tvt0 + tit0 + 2)
let maz = mag(taz)
let mt5 = mag(tt5)
let mt0 = mag(tt0)
let paz = 180 + cph(taz) * 180 / pi
let pt5 = 180 + cph(tt5) * 180 / pi
let pt0 = 180 + cph(tt0) * 180 / pi
let lf_az = db(maz[0])
let lf_t5 = db(mt5[0])
echo "t_lf_az_dB = $&lf_az"
echo "t_lf_xfer_dB = $&lf_t5"
meas ac fu_az when maz=1 fall=last
meas ac fu_t5 when mt5=1 fall=last
meas ac fu_t0 when mt0=1 fall=last
meas ac pm_az find paz at=fu_az
meas ac pm_t5 find pt5 at=fu_t5
meas ac pm_t0 find pt0 at=fu_t0
let pm_xfer = pm_t5
if pm_t0 < pm_t5
  let pm_xfer = pm_t0
end
let fuaz_mhz = fu_az / 1e6
let fut5_mhz = fu_t5 / 1e6
let fut0_mhz = fu_t0 / 1e6
echo "fu_az_MHz = $&fuaz_mhz"
echo "fu_xfer5_MHz = $&fut5_mhz"
echo "fu_xfer0_MHz = $&fut0_mhz"
echo "pm_az_deg = $&pm_az"
echo "pm_xfer5_deg = $&pm_t5"
echo "pm_xfer0_deg = $&pm_t0"
echo "pm_xfer_deg = $&pm_xfer"
.endc
.end
