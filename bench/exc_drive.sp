qc_exc plate drive, on-resistance and baseline charge

* PHASES
* Kit inverters give p1d, p1db, p2d and p2db real edges: p1d high 0 to 2.45 us, p2d high 2.50 to 4.95 us, 5 us period.
vp1d  p1d_in  0 pulse(0 {vdd} 2.445u 10n 10n 2.54u 5u)
vp1db p1db_in 0 pulse({vdd} 0 2.445u 10n 10n 2.54u 5u)
vp2d  p2d_in  0 pulse({vdd} 0 2.495u 10n 10n 2.44u 5u)
vp2db p2db_in 0 pulse(0 {vdd} 2.495u 10n 10n 2.44u 5u)
xi1d  p1d  p1d_in  vdd 0 sg13g2_inv_1
xi1db p1db p1db_in vdd 0 sg13g2_inv_1
xi2d  p2d  p2d_in  vdd 0 sg13g2_inv_1
xi2db p2db p2db_in vdd 0 sg13g2_inv_1

* SUPPLIES
vdd vdd 0 {vdd}
vidd vdd vdd_dut 0
vvg ref 0 0.6

* BASE CODES THROUGH 1 KOHM
rb30_5 b30_5 0 1k
rb30_4 b30_4 vdd 1k
rb30_3 b30_3 vdd 1k
rb30_2 b30_2 vdd 1k
rb30_1 b30_1 vdd 1k
rb30_0 b30_0 0 1k
rb00 b00 0 1k
rb63 b63 vdd 1k
rinv0 inv0 0 1k

* ELEMENT, BASE = 30
* vgx stands in for the first integrator's virtual ground: 0.6 V through 1 kOhm.
* The element is an ideal 2 pF against a MIM baseline of about 2.0 pF, so cnet_fF follows the
* cap corner: the baseline moves 10 % (about 200 fF) between wcs and bcs while the element does
* not, and cnet_fF changes sign. On a die the trim's choice of BASE takes that out.
xdut cxd vgx b30_5 b30_4 b30_3 b30_2 b30_1 b30_0 inv0 p1d p1db p2d p2db vdd_dut 0 qc_exc
cx cxd vgx 2p
cp1 cxd 0 5p
rvgx vgx vgx_m 1k
vqx vgx_m ref 0

* THE SAME ELEMENT AND BASE WITH INV
* INV rises in the first p2 while p2d is high, as the sequencer raises it, so the latch
* holds it until p2d falls; the second cycle runs in the inverted sense.
vinv inv_s 0 pwl(0 0 3.7u 0 3.71u {vdd})
rinv inv_s inv1 1k
xdutinv cxdi vgxi b30_5 b30_4 b30_3 b30_2 b30_1 b30_0 inv1 p1d p1db p2d p2db vdd 0 qc_exc
cxi cxdi vgxi 2p
cp1i cxdi 0 5p
rvgxi vgxi vgxi_m 1k
vqxi vgxi_m ref 0

* BASELINE ALONE AT BASE = 0, 30, 63
* No Cx here, so the charge into each virtual ground is Coff x vdd alone.
xc00 cxd00 vg00 b00 b00 b00 b00 b00 b00 inv0 p1d p1db p2d p2db vdd 0 qc_exc
cp00 cxd00 0 5p
rvg00 vg00 vg00_m 1k
vq00 vg00_m ref 0
xc30 cxd30 vg30 b30_5 b30_4 b30_3 b30_2 b30_1 b30_0 inv0 p1d p1db p2d p2db vdd 0 qc_exc
cp30 cxd30 0 5p
rvg30 vg30 vg30_m 1k
vq30 vg30_m ref 0
xc63 cxd63 vg63 b63 b63 b63 b63 b63 b63 inv0 p1d p1db p2d p2db vdd 0 qc_exc
cp63 cxd63 0 5p
rvg63 vg63 vg63_m 1k
vq63 vg63_m ref 0

* STATIC DRIVERS FOR RON
* Pull-up held on, 2 uA drawn out of cxd; pull-down held on (p1d high), 2 uA pushed in.
* The pull-up is held on by INV with p1d high rather than by p2d: with p2d high the sense
* latch is closed, and an operating point can leave a closed latch undecided.
rup1 up_p1d vdd 1k
rup2 up_p1db 0 1k
rup3 up_p2d 0 1k
rup4 up_p2db vdd 1k
rupinv up_inv vdd 1k
xup cxd_up vg_up b00 b00 b00 b00 b00 b00 up_inv up_p1d up_p1db up_p2d up_p2db vdd 0 qc_exc
iup cxd_up 0 2u
rvgup vg_up ref 1k
rdn1 dn_p1d vdd 1k
rdn2 dn_p1db 0 1k
rdn3 dn_p2d 0 1k
rdn4 dn_p2db vdd 1k
xdn cxd_dn vg_dn b00 b00 b00 b00 b00 b00 inv0 dn_p1d dn_p1db dn_p2d dn_p2db vdd 0 qc_exc
idn vdd cxd_dn 2u
rvgdn vg_dn ref 1k

.save v(p2d) v(cxd) v(cxdi) v(cxd_up) v(cxd_dn) i(vidd) i(vqx) i(vqxi) i(vq00) i(vq30) i(vq63)
.tran 2n 15u

* SETTLING OF CXD, SECOND CYCLE
.meas tran tsettle trig v(p2d) val={vdd/2} rise=1 td=7u targ v(cxd) val={vdd-1e-3} rise=1 td=7u
.meas tran tsettle_cxd_ns param='tsettle*1e9'

* ON-RESISTANCE AT 2 UA
.meas tran vup find v(cxd_up) at=1u
.meas tran vdn find v(cxd_dn) at=1u
.meas tran ron_up_kohm param='(vdd-vup)/2e-6/1e3'
.meas tran ron_dn_kohm param='vdn/2e-6/1e3'

* CHARGE INTO THE VIRTUAL GROUNDS OVER P2, SECOND CYCLE
.meas tran qx integ i(vqx) from=7.475u to=9.975u
.meas tran q00 integ i(vq00) from=7.475u to=9.975u
.meas tran q30 integ i(vq30) from=7.475u to=9.975u
.meas tran q63 integ i(vq63) from=7.475u to=9.975u
.meas tran cnet_fF param='qx/vdd*1e15'
.meas tran coff0_pF param='-q00/vdd*1e12'
.meas tran coff30_pF param='-q30/vdd*1e12'
.meas tran coff63_pF param='-q63/vdd*1e12'
.meas tran coff_pF param='coff30_pF'
.meas tran lsb_fF param='(coff63_pF-coff0_pF)/63*1e3'

* INVERTED SENSE
* Both the element and the baseline invert, so the two net charges are equal and opposite
* whatever the cap corner; their sum is held against the element's own charge.
.meas tran qxi integ i(vqxi) from=7.475u to=9.975u
.meas tran qnet_inv0_fC param='qx*1e15'
.meas tran qnet_inv1_fC param='qxi*1e15'
.meas tran inv_asym_pct param='100*abs(qx+qxi)/(vdd*2e-12)'

* CXD held through the rest of the p2 in which INV rose, until p2d falls
.meas tran cxdi_raised find v(cxdi) at=3.69u
.meas tran cxdi_held min v(cxdi) from=3.69u to=4.94u
.meas tran inv_hold_mV param='(cxdi_raised-cxdi_held)*1e3'

* SUPPLY CURRENT, TWO CYCLES
.meas tran idd avg i(vidd) from=5u to=15u
.meas tran idd_uA param='idd*1e6'

.end
