qc_cmp decision threshold against REF2 and decision time, with OTA2 holding OUT2

* SUPPLY
* Ramps up in 0.5 us from zero, so no operating point is solved with the latches undecided.
Vdd vdd 0 pwl(0 0 0.5u {vdd})

* CLOCK GENERATOR: strobes the comparator and opens its output latch, as in the macro
Vck cks 0 pulse(0 {vdd} 1u 10n 10n 2.49u 5u)
Rck cks clk 1k
Xclk clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 qc_clkgen
* the macro's other loads on the phases: switch gates and wires
Cl1 p1 0 150f
Cl1b p1b 0 150f
Cl2 p2 0 150f
Cl2b p2b 0 150f
Cl1d p1d 0 100f
Cl1db p1db 0 100f
Cl2d p2d 0 100f
Cl2db p2db 0 100f

* BIAS: 1 uA from the bench into the kit's diode
Ib vdd ibias 1u
Xbias ibias pb vdd 0 qc_bias

* SECOND INTEGRATOR HELD IN ITS TRANSFER STATE
* p2 and p2d high, p1 and p1d low through 1 kOhm, Cref2's plate still (bs = bsb = 0); Cint2 is
* shorted until 2 us, so that OUT2 starts at OTA2's trip point.
rh1 hp1 0 1k
rh2 hp1b vdd 1k
rh3 hp2 vdd 1k
rh4 hp2b 0 1k
rh5 hp1d 0 1k
rh6 hp1db vdd 1k
rh7 hp2d vdd 1k
rh8 hp2db 0 1k
rh9 zero 0 1k
vrst rsts 0 pwl(0 0 0.5u {vdd} 2u {vdd} 2.01u 0)
xrst rst rsts vdd 0 sg13g2_buf_1
Xint2 out1 out2 out2 ref2 hp1 hp1b hp2 hp2b hp1d hp1db hp2d hp2db zero zero rst ibias vdd 0 qc_int2

* OUT1: OTA1's output through 10 kOhm; it steps by dstep at 3 us, which Cs2/Cint2 turns into
* about -dstep/3 on OUT2 by the strobe at 6 us
.param vo1=0.6 dstep=0
vo1 o1s 0 pwl(0 {vo1} 3u {vo1} 3.02u {vo1+dstep})
ro1 o1s out1 10k
cw_out1 out1 0 20f

* COMPARATOR
Xcmp out2 ref2 strobe p2 p2d bs bsb vdd 0 qc_cmp
cw_out2 out2 0 10f
cw_ref2 ref2 0 10f
* reference plate switches of both integrators and the BS pin buffer
Cbs bs 0 40f
Cbsb bsb 0 40f

.save v(vdd) v(out2) v(ref2) v(strobe) v(p2) v(bs) v(xcmp.qa) v(xcmp.qb) i(Vdd)

.control
* THRESHOLD: bisection on the OUT1 step, between OUT2 about 30 mV above and below its trip point.
* Each run strobes at 6 us with OUT2 held by OTA2 and reads bs after p2d has fallen; x0 is the
* highest OUT2 - REF2 decided 0, x1 the lowest decided 1.
let x0 = -1
let x1 = 1
let k0 = 0
let k1 = 0
let d_lo = -90m
let d_hi = 90m
let dstep = 0
let runs = 0
repeat 10
  alterparam dstep = $&dstep
  reset
  tran 20n 6.5u 0 200n uic
  meas tran vdd_end find v(vdd) at=5u
  let dv = v(out2) - v(ref2)
  meas tran x find dv at=6u
  meas tran b find v(bs) at=6.45u
  if b > vdd_end / 2
    let d_lo = dstep
    if x < x1
      let x1 = x
      let k1 = 1
    end
  else
    let d_hi = dstep
    if x > x0
      let x0 = x
      let k0 = 1
    end
  end
  let runs = runs + 1
  let dstep = (d_lo + d_hi) / 2
end
let threshold_mV = (x0 + x1) / 2 * 1e3
let resolution_mV = (x1 - x0) * 1e3
let bracketed = k0 * k1

* DECISION TIME: the last run, whose input is the smallest; strobe to the latch's inputs apart
* by half the supply, and p2's fall after that
let half = vdd_end / 2
let apart = abs(v(xcmp.qa) - v(xcmp.qb))
meas tran t_st when v(strobe)=$&half rise=1 td=5.5u
meas tran t_dec when apart=$&half rise=1 td=5.5u
meas tran t_p2 when v(p2)=$&half fall=1 td=5.5u
let t_decide_ns = (t_dec - t_st) * 1e9
let p2_margin_ns = (t_p2 - t_dec) * 1e9
let last_input_mV = x * 1e3

* a threshold that the bisection did not bracket is no figure: stop with an error
if bracketed < 1
  echo "cmp_decide: the threshold was not bracketed"
  meas tran unbracketed find v(no_such_node) at=1u
end
echo "threshold_mV = $&threshold_mV"
echo "resolution_mV = $&resolution_mV"
echo "last_input_mV = $&last_input_mV"
echo "t_decide_ns = $&t_decide_ns"
echo "p2_margin_ns = $&p2_margin_ns"
.endc
.end
