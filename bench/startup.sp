startup: bias and both auto-zero levels after a 10 us supply ramp, whole macro

* SUPPLIES: VDD RAMPS FROM 0 TO VDD IN 10 US
vdd vdd 0 pwl(0 0 10u {vdd})
vbench vdd_bench 0 {vdd}
ibias vdd_bench ibias 1u

* CLOCK AND CONTROL, THROUGH 1 KOHM
* The sequencer is held in reset: the auto-zero runs in every p1 whatever it does.
* Every edge is listed: a PULSE source's breakpoints drift by rounding over many periods, and
* one stopped this run 67.5 us in, on a clock edge, with 'timestep too small'.
vclk clk_s 0 pwl(0 0 2.50u 0 2.51u {vdd} 4.99u {vdd} 5.00u 0 7.50u 0 7.51u {vdd} 9.99u {vdd}
+ 10.00u 0 12.50u 0 12.51u {vdd} 14.99u {vdd} 15.00u 0 17.50u 0 17.51u {vdd} 19.99u {vdd}
+ 20.00u 0 22.50u 0 22.51u {vdd} 24.99u {vdd} 25.00u 0 27.50u 0 27.51u {vdd} 29.99u {vdd}
+ 30.00u 0 32.50u 0 32.51u {vdd} 34.99u {vdd} 35.00u 0 37.50u 0 37.51u {vdd} 39.99u {vdd}
+ 40.00u 0 42.50u 0 42.51u {vdd} 44.99u {vdd} 45.00u 0 47.50u 0 47.51u {vdd} 49.99u {vdd}
+ 50.00u 0 52.50u 0 52.51u {vdd} 54.99u {vdd} 55.00u 0 57.50u 0 57.51u {vdd} 59.99u {vdd}
+ 60.00u 0 62.50u 0 62.51u {vdd} 64.99u {vdd} 65.00u 0 67.50u 0 67.51u {vdd} 69.99u {vdd}
+ 70.00u 0 72.50u 0 72.51u {vdd} 74.99u {vdd} 75.00u 0 77.50u 0 77.51u {vdd} 79.99u {vdd}
+ 80.00u 0 82.50u 0 82.51u {vdd} 84.99u {vdd} 85.00u 0 87.50u 0 87.51u {vdd} 89.99u {vdd}
+ 90.00u 0 92.50u 0 92.51u {vdd} 94.99u {vdd} 95.00u 0 97.50u 0 97.51u {vdd} 99.99u {vdd}
+ 100.00u 0 102.50u 0 102.51u {vdd} 104.99u {vdd} 105.00u 0 107.50u 0 107.51u {vdd}
+ 109.99u {vdd} 110.00u 0)
rclk clk_s clk 1k
rrstn rstn 0 1k
rstart start 0 1k
rlen1 len1 0 1k
rlen0 len0 0 1k
rchop chop 0 1k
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
xq vdd 0 ibias clk rstn start len1 len0 chop base5 base4 base3 base2 base1 base0 cxd cxs bs busy done
+ dvalid dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 querycap
cbs bs 0 200f
cbusy busy 0 50f
cdone done 0 50f

.save v(cxs) v(ibias) v(xq.out2) v(xq.ref2)
.tran 20n 110.2u 0 200n

.control
shell ln -sf $ROOT/build/cosim/qc_logic.vvp qc_logic.vvp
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
