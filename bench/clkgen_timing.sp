qc_clkgen timing: strobe lead on p2's fall, non-overlap gaps, phase widths, supply current, excursion beyond the rails

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK: 200 kHz, 10 ns edges, through 1 kOhm
Vck cks 0 pulse(0 {vdd} 100n 10n 10n 2.49u 5u)
Rck cks clk 1k
X1 clk p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss qc_clkgen

* LOADS: the gates and wires of the next stages
Cl1 p1 0 150f
Cl1b p1b 0 150f
Cl2 p2 0 150f
Cl2b p2b 0 150f
Cl1d p1d 0 100f
Cl1db p1db 0 100f
Cl2d p2d 0 100f
Cl2db p2db 0 100f
Cls strobe 0 30f

.save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(strobe) i(Vdd)
.save v(x1.ck0b) v(x1.ck) v(x1.rl) v(x1.ckdn) v(x1.x1n) v(x1.n1_m) v(x1.z1) v(x1.u1) v(x1.g1) v(x1.p1xn) v(x1.x2n) v(x1.n2_m) v(x1.z2) v(x1.u2) v(x1.g2) v(x1.p2xn)
* 5 ns output step with a 50 ns ceiling; the edges are resolved by the step control
.tran 5n 15.2u 0 50n

* EDGES OF THE THIRD CYCLE: clk rises at 10.105 us
.meas tran t_ck_r when v(clk)='vdd/2' td=10u rise=1
.meas tran t_st_r when v(strobe)='vdd/2' td=10u rise=1
.meas tran t_p2_f when v(p2)='vdd/2' td=10u fall=1
.meas tran t_p2d_f when v(p2d)='vdd/2' td=10u fall=1
.meas tran t_p1_r when v(p1)='vdd/2' td=10u rise=1
.meas tran t_p1_f when v(p1)='vdd/2' td=10u fall=1
.meas tran t_p1d_f when v(p1d)='vdd/2' td=10u fall=1
.meas tran t_p2_r when v(p2)='vdd/2' td=10u rise=1
.meas tran t_p2_r2 when v(p2)='vdd/2' td=5u rise=1

* SUPPLY CURRENT: the last two cycles
.meas tran i_avg avg i(Vdd) from=5.105u to=15.105u

* EXCURSION BEYOND THE RAILS: every node of the cell over the last two cycles
.meas tran lo_ck0b min v(x1.ck0b) from=5.105u to=15.2u
.meas tran hi_ck0b max v(x1.ck0b) from=5.105u to=15.2u
.meas tran lo_ck min v(x1.ck) from=5.105u to=15.2u
.meas tran hi_ck max v(x1.ck) from=5.105u to=15.2u
.meas tran lo_rl min v(x1.rl) from=5.105u to=15.2u
.meas tran hi_rl max v(x1.rl) from=5.105u to=15.2u
.meas tran lo_ckdn min v(x1.ckdn) from=5.105u to=15.2u
.meas tran hi_ckdn max v(x1.ckdn) from=5.105u to=15.2u
.meas tran lo_x1n min v(x1.x1n) from=5.105u to=15.2u
.meas tran hi_x1n max v(x1.x1n) from=5.105u to=15.2u
.meas tran lo_n1_m min v(x1.n1_m) from=5.105u to=15.2u
.meas tran hi_n1_m max v(x1.n1_m) from=5.105u to=15.2u
.meas tran lo_z1 min v(x1.z1) from=5.105u to=15.2u
.meas tran hi_z1 max v(x1.z1) from=5.105u to=15.2u
.meas tran lo_u1 min v(x1.u1) from=5.105u to=15.2u
.meas tran hi_u1 max v(x1.u1) from=5.105u to=15.2u
.meas tran lo_g1 min v(x1.g1) from=5.105u to=15.2u
.meas tran hi_g1 max v(x1.g1) from=5.105u to=15.2u
.meas tran lo_p1xn min v(x1.p1xn) from=5.105u to=15.2u
.meas tran hi_p1xn max v(x1.p1xn) from=5.105u to=15.2u
.meas tran lo_x2n min v(x1.x2n) from=5.105u to=15.2u
.meas tran hi_x2n max v(x1.x2n) from=5.105u to=15.2u
.meas tran lo_n2_m min v(x1.n2_m) from=5.105u to=15.2u
.meas tran hi_n2_m max v(x1.n2_m) from=5.105u to=15.2u
.meas tran lo_z2 min v(x1.z2) from=5.105u to=15.2u
.meas tran hi_z2 max v(x1.z2) from=5.105u to=15.2u
.meas tran lo_u2 min v(x1.u2) from=5.105u to=15.2u
.meas tran hi_u2 max v(x1.u2) from=5.105u to=15.2u
.meas tran lo_g2 min v(x1.g2) from=5.105u to=15.2u
.meas tran hi_g2 max v(x1.g2) from=5.105u to=15.2u
.meas tran lo_p2xn min v(x1.p2xn) from=5.105u to=15.2u
.meas tran hi_p2xn max v(x1.p2xn) from=5.105u to=15.2u
.meas tran lo_p1 min v(p1) from=5.105u to=15.2u
.meas tran hi_p1 max v(p1) from=5.105u to=15.2u
.meas tran lo_p1b min v(p1b) from=5.105u to=15.2u
.meas tran hi_p1b max v(p1b) from=5.105u to=15.2u
.meas tran lo_p1d min v(p1d) from=5.105u to=15.2u
.meas tran hi_p1d max v(p1d) from=5.105u to=15.2u
.meas tran lo_p1db min v(p1db) from=5.105u to=15.2u
.meas tran hi_p1db max v(p1db) from=5.105u to=15.2u
.meas tran lo_p2 min v(p2) from=5.105u to=15.2u
.meas tran hi_p2 max v(p2) from=5.105u to=15.2u
.meas tran lo_p2b min v(p2b) from=5.105u to=15.2u
.meas tran hi_p2b max v(p2b) from=5.105u to=15.2u
.meas tran lo_p2d min v(p2d) from=5.105u to=15.2u
.meas tran hi_p2d max v(p2d) from=5.105u to=15.2u
.meas tran lo_p2db min v(p2db) from=5.105u to=15.2u
.meas tran hi_p2db max v(p2db) from=5.105u to=15.2u
.meas tran lo_strobe min v(strobe) from=5.105u to=15.2u
.meas tran hi_strobe max v(strobe) from=5.105u to=15.2u
.meas tran out0 param='max(max(max(max(max(-lo_ck0b,hi_ck0b-vdd),max(-lo_ck,hi_ck-vdd)),max(-lo_rl,hi_rl-vdd)),max(-lo_ckdn,hi_ckdn-vdd)),max(-lo_x1n,hi_x1n-vdd))'
.meas tran out1 param='max(max(max(max(max(-lo_n1_m,hi_n1_m-vdd),max(-lo_z1,hi_z1-vdd)),max(-lo_u1,hi_u1-vdd)),max(-lo_g1,hi_g1-vdd)),max(-lo_p1xn,hi_p1xn-vdd))'
.meas tran out2 param='max(max(max(max(max(-lo_x2n,hi_x2n-vdd),max(-lo_n2_m,hi_n2_m-vdd)),max(-lo_z2,hi_z2-vdd)),max(-lo_u2,hi_u2-vdd)),max(-lo_g2,hi_g2-vdd))'
.meas tran out3 param='max(max(max(max(max(-lo_p2xn,hi_p2xn-vdd),max(-lo_p1,hi_p1-vdd)),max(-lo_p1b,hi_p1b-vdd)),max(-lo_p1d,hi_p1d-vdd)),max(-lo_p1db,hi_p1db-vdd))'
.meas tran out4 param='max(max(max(max(max(-lo_p2,hi_p2-vdd),max(-lo_p2b,hi_p2b-vdd)),max(-lo_p2d,hi_p2d-vdd)),max(-lo_p2db,hi_p2db-vdd)),max(-lo_strobe,hi_strobe-vdd))'
.meas tran excursion_mV param='1000*max(max(max(max(out0,out1),out2),out3),out4)'

* FIGURES
* strobe_lead_ns: the comparator's time to decide while OTA2 still holds OUT2
.meas tran strobe_delay_ns param='(t_st_r-t_ck_r)*1e9'
.meas tran strobe_lead_ns param='(t_p2_f-t_st_r)*1e9'
.meas tran gap21_ns param='(t_p1_r-t_p2d_f)*1e9'
.meas tran gap12_ns param='(t_p2_r-t_p1d_f)*1e9'
.meas tran p1_width_us param='(t_p1_f-t_p1_r)*1e6'
.meas tran p2_width_us param='(t_p2_f-t_p2_r2)*1e6'
.meas tran idd_uA param='-i_avg*1e6'
.end
