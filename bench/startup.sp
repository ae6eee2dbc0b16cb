startup: bias and both auto-zero levels after a 10 us supply ramp, whole macro

* SUPPLIES: VDD RAMPS FROM 0 TO VDD IN 10 US
vdd vdd 0 pwl(0 0 10u {vdd})
vbench vdd_bench 0 {vdd}
ibias vdd_bench ibias 1u

* CLOCK AND CONTROL, THROUGH 1 KOHM
* The sequencer is held in reset: the auto-zero runs in every p1 whatever it does.
vclk clk_s 0 pulse(0 {vdd} 2.5u 10n 10n 2.49u 5u)
rclk clk_s clk 1k
rrstn rstn 0 1k
rstart start 0 1k
rlen1 len1 0 1k
rlen0 len0 0 1k
rb5 base5 0 1k
rb4 base4 vdd_bench 1k
rb3 base3 vdd_bench 1k
rb2 base2 vdd_bench 1k
rb1 base1 vdd_bench 1k
rb0 base0 0 1k

* ELEMENT
cx cxd cxs 2p
rx cxd cxs 10g
cp1 cxd 0 5p
cp2 cxs 0 5p

* MACRO
.include $ROOT/spice/qc_logic.spice
.include $ROOT/spice/querycap.spice
xq vdd 0 ibias clk rstn start len1 len0 base5 base4 base3 base2 base1 base0 cxd cxs bs busy done querycap
cbs bs 0 200f
cbusy busy 0 50f
cdone done 0 50f

.save v(cxs) v(ibias) v(xq.out2) v(xq.ref2)
.tran 20n 110.2u 0 200n

.control
shell ln -sf $ROOT/build/cosim/qc_ctrl.vvp qc_ctrl.vvp
run
* sample each level at the end of p1, from the first cycle after the ramp
meas tran vg_end find v(cxs) at=109.98u
meas tran nb_end find v(ibias) at=109.98u
meas tran o2_end find v(xq.out2) at=109.98u
meas tran r2_end find v(xq.ref2) at=109.98u
let settled = 14.98u
let k = 0
while k < 20
  let t = 14.98u + k * 5u
  meas tran a find v(cxs) at=$&t
  meas tran b find v(ibias) at=$&t
  meas tran c find v(xq.out2) at=$&t
  meas tran d find v(xq.ref2) at=$&t
  let bad = abs(a - vg_end) gt 1m
  let bad = bad + (abs(b - nb_end) gt 1m)
  let bad = bad + (abs(c - o2_end) gt 1m)
  let bad = bad + (abs(d - r2_end) gt 1m)
  if bad > 0
    let settled = t + 5u
  end
  let k = k + 1
end
let settle_us = (settled - 10u) * 1e6
echo "trip1_V = $&vg_end"
echo "trip2_V = $&o2_end"
echo "ref2_V = $&r2_end"
echo "settle_us = $&settle_us"
.endc
.end
