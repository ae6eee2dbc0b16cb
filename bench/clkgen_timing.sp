qc_clkgen timing: strobe lead on p2's fall, non-overlap gaps, phase widths, supply current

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

.save v(clk) v(p1) v(p1d) v(p2) v(p2d) v(strobe) i(Vdd)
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
