qc_exc sense inversion: net charge of a transfer with INV high against that with INV low

* The inverted copy and its reference, in a deck of their own: exc_drive's other copies (the
* baseline alone and the static drivers) serve no figure of this row, and a stop anywhere in a
* deck voids every figure of it.
* Phases, supplies, base codes and the element at BASE = 30 with INV low (xdut), shared with exc_drive.
.include $ROOT/bench/exc_fixture.inc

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

.save v(cxdi) i(vqx) i(vqxi)
.tran 2n 10u

* CHARGE INTO THE VIRTUAL GROUNDS OVER P2, SECOND CYCLE
.meas tran qx integ i(vqx) from=7.475u to=9.975u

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

.end
