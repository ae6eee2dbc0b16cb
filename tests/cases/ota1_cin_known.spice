* Stand-ins for qc_int1 and qc_bias with known capacitors at VG, for the model's measurement of
* OTA1's input capacitance. Only the 0.8 pF to vss and the 0.15 pF to vdd may be counted (0.95 pF):
* Cint1 (3 pF to c1, which follows OUT1 through 1 kOhm), Cref (0.2 pF to a plate that follows bsb)
* and the wiring beside Cint1 (20 fF to OUT1) move with VG, and 1 GOhm to vss is a conductance.
* A divider sets the trip point near VDD / 2.
.subckt qc_int1 vg oa out1 p1 p1b p2 p2b p1d p1db p2d p2db bs bsb rst nb pb vdd vss
cin vg vss 0.8p
cvdd vg vdd 0.15p
cint1 vg c1 3p
rsw c1 out1 1k
cwire vg out1 20f
cref vg cref 0.2p
rref cref bsb 1k
rleak vg vss 1g
raz vg out1 1meg
rup out1 vdd 2meg
rdown out1 vss 2meg
roa oa out1 1k
.ends
.subckt qc_bias ibias pb nbf filt vdd vss
rd ibias vss 100k
rp pb vss 1meg
rf nbf ibias 1meg
.ends
