* Stand-in for the SPICE files that a conversion deck includes, for the user flow's tests
.subckt querycap vdd vss
r1 vdd vss 1meg
.ends querycap
