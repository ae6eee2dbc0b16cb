qc_int2 loop gain of OTA2 in both phases, Middlebrook double injection at the oa2-out2 break

* Each case is one fixture: its own phase holds, bias and OUT1 source, so that the voltage- and the
* current-injected copies share only the ideal supplies and no AC node.

* AUTO-ZERO: p1 and p1d high through 1 kOhm, p2 and p2d low, bs = 0, reset off
.subckt hold_az oa out vdd vdut
r1 p1 vdd 1k
r2 p1b 0 1k
r3 p2 0 1k
r4 p2b vdd 1k
r5 p1d vdd 1k
r6 p1db 0 1k
r7 p2d 0 1k
r8 p2db vdd 1k
r9 bs 0 1k
r10 bsb vdd 1k
r11 rst 0 1k
* OUT1: OTA1 output, 10 kOhm from a source at its level
vo1 o1s 0 0.6
ro1 o1s out1 10k
* nb from the bias diode, 2u/4u on 1 uA
ib vdd nb 1u
xd nb nb 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdut out1 oa out ref2 p1 p1b p2 p2b p1d p1db p2d p2db bs bsb rst nb vdut 0 qc_int2
* 20 fF stands for each comparator input
clo out 0 20f
clr ref2 0 20f
.ends

* TRANSFER: p2 and p2d high, p1 and p1d low, bs = 0, reset off
.subckt hold_xfer oa out vdd vdut
r1 p1 0 1k
r2 p1b vdd 1k
r3 p2 vdd 1k
r4 p2b 0 1k
r5 p1d 0 1k
r6 p1db vdd 1k
r7 p2d vdd 1k
r8 p2db 0 1k
r9 bs 0 1k
r10 bsb vdd 1k
r11 rst 0 1k
vo1 o1s 0 0.6
ro1 o1s out1 10k
ib vdd nb 1u
xd nb nb 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdut out1 oa out ref2 p1 p1b p2 p2b p1d p1db p2d p2db bs bsb rst nb vdut 0 qc_int2
clo out 0 20f
clr ref2 0 20f
* vg2 floats in p2 and gate leakage would pull OTA2 off its trip point in a DC solution. 10 GH
* across the open AZ switch holds OUT2 at the trip point whatever leaks, and above 1.3 Hz (its
* resonance with Cint2) is far more than Cint2's impedance, so the loop gain is not changed.
ldc xdut.vg2 out 10g
.ends

* SUPPLIES: vdda feeds the first copy's OTA2 and replica alone
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* AUTO-ZERO, VOLTAGE INJECTION: v(out2) - v(oa2) = vinj
xa1 oa_a1 out_a1 vdd vdda hold_az
vinja out_a1 oa_a1 dc 0 ac 1
* AUTO-ZERO, CURRENT INJECTION into the joint between two 0 V sensors
xa2 oa_a2 out_a2 vdd vdd hold_az
vsda oa_a2 j_a2 0
vsla j_a2 out_a2 0
iinja 0 j_a2 dc 0 ac 1
* TRANSFER, VOLTAGE INJECTION
xx1 oa_x1 out_x1 vdd vdd hold_xfer
vinjx out_x1 oa_x1 dc 0 ac 1
* TRANSFER, CURRENT INJECTION
xx2 oa_x2 out_x2 vdd vdd hold_xfer
vsdx oa_x2 j_x2 0
vslx j_x2 out_x2 0
iinjx 0 j_x2 dc 0 ac 1

.control
op
let i_ota2 = -i(vdda)*1e6
let trip_az = v(out_a1)
let dvg_x = (v(xx1.xdut.vg2) - v(out_x1))*1e3
let dref = (v(xa1.ref2) - v(out_a1))*1e3
let dout_x = (v(out_x1) - v(out_a1))*1e3
echo "i_ota2_uA = $&i_ota2"
echo "trip_az2_v = $&trip_az"
echo "vg2_minus_out2_xfer_mv = $&dvg_x"
echo "ref2_minus_trip_mv = $&dref"
echo "out2_xfer_offset_mv = $&dout_x"

ac dec 100 1k 10G
* Tv from the voltage copy, Ti from the current copy; T positive at low frequency
let tv_a = -v(oa_a1)/v(out_a1)
let ti_a = -i(vsda)/i(vsla)
let t_a = (tv_a*ti_a - 1)/(tv_a + ti_a + 2)
let tv_x = -v(oa_x1)/v(out_x1)
let ti_x = -i(vsdx)/i(vslx)
let t_x = (tv_x*ti_x - 1)/(tv_x + ti_x + 2)
* unwrapped phase, so that PM = 180 + phase at the unity-gain frequency
let ph_a = cph(t_a)*180/pi
let ph_x = cph(t_x)*180/pi
* first and last fall through 0 dB: a flat stretch near 0 dB may cross more than once
meas ac ugf_az2_hz when vdb(t_a)=0 fall=1
meas ac ugf_last_az2_hz when vdb(t_a)=0 fall=last
meas ac ugf_xfer2_hz when vdb(t_x)=0 fall=1
meas ac ugf_last_xfer2_hz when vdb(t_x)=0 fall=last
meas ac ph_az2_deg find ph_a at=ugf_az2_hz
meas ac ph_last_az2_deg find ph_a at=ugf_last_az2_hz
meas ac ph_xfer2_deg find ph_x at=ugf_xfer2_hz
meas ac ph_last_xfer2_deg find ph_x at=ugf_last_xfer2_hz
meas ac t10k_az2_db find vdb(t_a) at=10k
meas ac t10k_xfer2_db find vdb(t_x) at=10k
let pm_a = 180 + ph_az2_deg
if ph_last_az2_deg < ph_az2_deg
  let pm_a = 180 + ph_last_az2_deg
end
let pm_x = 180 + ph_xfer2_deg
if ph_last_xfer2_deg < ph_xfer2_deg
  let pm_x = 180 + ph_last_xfer2_deg
end
let pm = pm_x
if pm_a < pm_x
  let pm = pm_a
end
echo "pm_az2_deg = $&pm_a"
echo "pm_xfer2_deg = $&pm_x"
echo "pm_deg = $&pm"
.endc
.end
