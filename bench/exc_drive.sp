qc_exc plate drive, on-resistance and baseline charge

* Phases, supplies, base codes and the element at BASE = 30 (xdut), shared with exc_inv.
.include $ROOT/bench/exc_fixture.inc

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

.save v(p2d) v(cxd) v(cxd_up) v(cxd_dn) i(vidd) i(vqx) i(vq00) i(vq30) i(vq63)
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

* SUPPLY CURRENT, TWO CYCLES
.meas tran idd avg i(vidd) from=5u to=15u
.meas tran idd_uA param='idd*1e6'

.end
