* exc_fixture: the phases, supplies, base codes and the element at BASE = 30 with INV low that
* exc_drive and exc_inv share, included after their title.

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
