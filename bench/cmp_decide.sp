qc_cmp decision polarity, decision time and supply current

* SUPPLIES: the comparator alone on vdd, the strobe driver on vddl
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vss vss 0 0

* STROBE: clock generator stand-in, 10 ns edges through 1 kOhm and two kit inverters
* high from about 1 us for 2.45 us, 5 us period: rising edges at 1, 6, 11, 16 us
Vst sts 0 pulse(0 {vdd} 1u 10n 10n 2.44u 5u)
Rst sts st0 1k
* wire from the driver
Cst0 st0 0 20f
Xst1 st1 st0 vddl vss sg13g2_inv_1
Xst2 strobe st1 vddl vss sg13g2_inv_1

* INPUTS: 2 mV differential around 0.55 V through 100 kOhm, stepped while strobe is low
* out2 - ref2 at the four edges: +2, -2, -2, +2 mV
.param vcm=0.55 vd=2m
Vo2 o2s 0 pwl(0 {vcm+vd/2} 4u {vcm+vd/2} 4.01u {vcm-vd/2} 14u {vcm-vd/2} 14.01u {vcm+vd/2})
Vr2 r2s 0 pwl(0 {vcm-vd/2} 4u {vcm-vd/2} 4.01u {vcm+vd/2} 14u {vcm+vd/2} 14.01u {vcm-vd/2})
Ro2 o2s out2 100k
Rr2 r2s ref2 100k
* second integrator output node (Cint2 in series with OTA2's load) and the replica's MIM decoupling
Co2 out2 0 300f
Cr2 ref2 0 1p

* output latch held open (p2 and p2d low), so bs follows the SR latch
rp2 p2 0 1k
rp2d p2d 0 1k
X1 out2 ref2 strobe p2 p2d bs bsb vdd vss qc_cmp

* LOADS: transmission-gate gates of the reference plate drivers
Cbs bs 0 40f
Cbsb bsb 0 40f

.save v(bs) v(bsb) v(strobe) i(Vdd)
* the default chgtol (10 fC) lets a latch node of a few fF jump to its other state in one step
.option chgtol=1e-16
.tran 10n 21u

* DECISIONS: 0.5 us after each edge, and held across the precharge just before the next edge
.meas tran b1 find v(bs) at=1.5u
.meas tran h1 find v(bs) at=5.9u
.meas tran k1 find v(bsb) at=5.9u
.meas tran b2 find v(bs) at=6.5u
.meas tran h2 find v(bs) at=10.9u
.meas tran k2 find v(bsb) at=10.9u
.meas tran b3 find v(bs) at=11.5u
.meas tran h3 find v(bs) at=15.9u
.meas tran k3 find v(bsb) at=15.9u
.meas tran b4 find v(bs) at=16.5u
.meas tran h4 find v(bs) at=20.9u
.meas tran k4 find v(bsb) at=20.9u
.meas tran cmp_ok param='(b1>vdd/2)*(h1>vdd/2)*(k1<vdd/2)*(b2<vdd/2)*(h2<vdd/2)*(k2>vdd/2)*(b3<vdd/2)*(h3<vdd/2)*(k3>vdd/2)*(b4>vdd/2)*(h4>vdd/2)*(k4<vdd/2)'

* DECISION TIME: strobe 50% to bs 50%, bs falling at edge 2 and rising at edge 4
.meas tran ts2 when v(strobe)='vdd/2' rise=2
.meas tran tf2 when v(bs)='vdd/2' fall=1 td=5u
.meas tran ts4 when v(strobe)='vdd/2' rise=4
.meas tran tr4 when v(bs)='vdd/2' rise=1 td=15u
.meas tran t_decide_ns param='max(tf2-ts2,tr4-ts4)*1e9'

* SUPPLY CURRENT: three whole cycles, after the first decision has cleared the latch of its start-up state
.meas tran iavg avg i(Vdd) from=1.5u to=16.5u
.meas tran idd_uA param='-iavg*1e6'
