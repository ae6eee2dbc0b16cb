int1_settle: first integrator's full-scale transfer step in both senses against its final value

* The fixture (supply, run parameters, clock generator, bias, excitation, element and
* stimuli) is shared with int1_step.
.include $ROOT/bench/int1_fixture.inc

.save v(out1) v(vg) v(vdd)

.control
* Four runs of the one fixture: each sense at 200 kHz, then with the phases twice as long
* for its final value. A run keeps its mismatch draw across alterparam and reset, so each
* final value is the same die's. Every run's auto-zero level (vaz, vazs, vaz_inv1,
* vazs_inv1) is printed: it moves with the draw by millivolts, so levels that agree within
* az_spread_mV show that the draw was kept. Values that outlive a run are kept in
* variables, since each run's vectors stay in its own plot.

* 200 KHZ, INV LOW
* second cycle: p1 ends near 23.5 us, p2 near 26 us; p2d rises near 23.55 us, p1d near 26.1 us
tran 20n 27.1u 0 200n uic
let full = 2 * v(vdd)[length(v(vdd)) - 1] * 0.23 / 3.0
meas tran vaz find v(out1) at=23.49u
meas tran va find v(out1) at=25.99u
meas tran vg_p2 find v(vg) at=23.5u
meas tran vg_p2_min min v(vg) from=23.5u to=24.5u
meas tran vg_p2_max max v(vg) from=23.5u to=24.5u
meas tran vg_p1 find v(vg) at=26.0u
meas tran vg_p1_min min v(vg) from=26.0u to=27.0u
meas tran vg_p1_max max v(vg) from=26.0u to=27.0u
meas tran out1_max max v(out1) from=23.5u to=24.5u
let step = (va - vaz) * 1e3
let ratio = -(va - vaz) / full
let p2dip = (vg_p2 - vg_p2_min) * 1e3
let p2rise = (vg_p2_max - vg_p2) * 1e3
let p1dip = (vg_p1 - vg_p1_min) * 1e3
let p1rise = (vg_p1_max - vg_p1) * 1e3
* OUT1 steps down here, so its rise above the auto-zero level is the overshoot
let over = (out1_max - vaz) * 1e3
echo "step_mV = $&step"
echo "step_ratio_inv0 = $&ratio"
echo "vg_p2_dip_mV = $&p2dip"
echo "vg_p2_rise_mV = $&p2rise"
echo "vg_p1_dip_mV = $&p1dip"
echo "vg_p1_rise_mV = $&p1rise"
echo "out1_over_mV = $&over"
set vaz0 = "($&vaz)"
set va0 = "($&va)"
set ratio0 = "($&ratio)"

* FINAL VALUE, INV LOW: the same sequence with phases twice as long
* second cycle: p1 ends near 36 us, p2 near 41 us
alterparam period = 10u
reset
tran 20n 41.1u 0 200n uic
meas tran vazs find v(out1) at=35.99u
meas tran vb find v(out1) at=40.99u
let err = abs($va0 - vb) * 1e3
echo "err_inv0_mV = $&err"
set vazs0 = "($&vazs)"
set err0 = "($&err)"

* 200 KHZ, INV HIGH
alterparam period = 5u
alterparam sense = 1
reset
tran 20n 27.1u 0 200n uic
let full = 2 * v(vdd)[length(v(vdd)) - 1] * 0.23 / 3.0
meas tran vaz_inv1 find v(out1) at=23.49u
meas tran va_inv1 find v(out1) at=25.99u
meas tran vg_p2_inv1 find v(vg) at=23.5u
meas tran vg_p2_min_inv1 min v(vg) from=23.5u to=24.5u
meas tran vg_p2_max_inv1 max v(vg) from=23.5u to=24.5u
meas tran vg_p1_inv1 find v(vg) at=26.0u
meas tran vg_p1_min_inv1 min v(vg) from=26.0u to=27.0u
meas tran vg_p1_max_inv1 max v(vg) from=26.0u to=27.0u
meas tran out1_min_inv1 min v(out1) from=23.5u to=24.5u
let step = (va_inv1 - vaz_inv1) * 1e3
let ratio = (va_inv1 - vaz_inv1) / full
let p2dip = (vg_p2_inv1 - vg_p2_min_inv1) * 1e3
let p2rise = (vg_p2_max_inv1 - vg_p2_inv1) * 1e3
let p1dip = (vg_p1_inv1 - vg_p1_min_inv1) * 1e3
let p1rise = (vg_p1_max_inv1 - vg_p1_inv1) * 1e3
* OUT1 steps up here, so its dip below the auto-zero level is the overshoot
let over = (vaz_inv1 - out1_min_inv1) * 1e3
echo "step_inv1_mV = $&step"
echo "step_ratio_inv1 = $&ratio"
echo "vg_p2_dip_inv1_mV = $&p2dip"
echo "vg_p2_rise_inv1_mV = $&p2rise"
echo "vg_p1_dip_inv1_mV = $&p1dip"
echo "vg_p1_rise_inv1_mV = $&p1rise"
echo "out1_over_inv1_mV = $&over"
set vaz1 = "($&vaz_inv1)"
set va1 = "($&va_inv1)"
set ratio1 = "($&ratio)"

* FINAL VALUE, INV HIGH
alterparam period = 10u
reset
tran 20n 41.1u 0 200n uic
meas tran vazs_inv1 find v(out1) at=35.99u
meas tran vb_inv1 find v(out1) at=40.99u
let err = abs($va1 - vb_inv1) * 1e3
echo "err_inv1_mV = $&err"

* FIGURES OF THE ROWS
* The settling error is the worse sense's, and the step ratio the one further from 1, from all
* four runs or none. A value kept across a run is set in parentheses, so that a run that gave
* none leaves "()", which no expression takes, and the row gets no value rather than one
* sense's alone.
let e0 = $err0
let e1 = err
let worse_err = (e0 + e1 + abs(e1 - e0)) / 2
let r0 = $ratio0
let r1 = $ratio1
let worse_ratio = r0 + (r1 - r0) * (abs(r1 - 1) gt abs(r0 - 1))
echo "err_mV = $&worse_err"
echo "step_ratio = $&worse_ratio"

* AUTO-ZERO LEVELS OF THE FOUR RUNS: the largest distance from the first
let d1 = abs($vazs0 - $vaz0)
let d2 = abs($vaz1 - $vaz0)
let d3 = abs(vazs_inv1 - $vaz0)
let d12 = (d1 + d2 + abs(d1 - d2)) / 2
let spread = (d12 + d3 + abs(d12 - d3)) / 2 * 1e3
echo "az_spread_mV = $&spread"
.endc
.end
