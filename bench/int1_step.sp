int1_step: first integrator's full-scale transfer step in both senses against its charge

* The step that int1_settling presumes, from int1_settle's two 200 kHz runs on the same fixture.
* It has a deck of its own so that the step's figure does not hang on the final-value runs
* with phases twice as long, which the step does not need: a stop in one of those voids every
* figure of the deck that holds it.
.include $ROOT/bench/int1_fixture.inc

.save v(out1) v(vdd)

.control
* 200 KHZ, INV LOW: OUT1 steps down by VDD x 0.23 pF over Cint1 = 3 pF in the second cycle
* second cycle: p1 ends near 23.5 us, p2 near 26 us
tran 20n 27.1u 0 200n uic
let full = 2 * v(vdd)[length(v(vdd)) - 1] * 0.23 / 3.0
meas tran vaz find v(out1) at=23.49u
meas tran va find v(out1) at=25.99u
let ratio = -(va - vaz) / full
echo "step_ratio_inv0 = $&ratio"
set ratio0 = "($&ratio)"

* 200 KHZ, INV HIGH: OUT1 steps up by as much
alterparam sense = 1
reset
tran 20n 27.1u 0 200n uic
let full = 2 * v(vdd)[length(v(vdd)) - 1] * 0.23 / 3.0
meas tran vaz_inv1 find v(out1) at=23.49u
meas tran va_inv1 find v(out1) at=25.99u
let ratio = (va_inv1 - vaz_inv1) / full
echo "step_ratio_inv1 = $&ratio"

* FIGURE OF THE ROW: the step ratio further from 1, from both runs or none. A value kept
* across a run is set in parentheses, so that a run that gave none leaves "()", which no
* expression takes, and the row gets no value rather than one sense's alone.
let r0 = $ratio0
let r1 = ratio
let worse = r0 + (r1 - r0) * (abs(r1 - 1) gt abs(r0 - 1))
echo "step_ratio = $&worse"
.endc
.end
