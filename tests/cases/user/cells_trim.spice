* The cells of bench trim
* qc_int1, extracted by Magic
.subckt qc_int1 vg oa out1 p1 p1b p2 p2b p1d p1db p2d p2db bs bsb rst nb pb vdd vss
X0 vg c1 cap_cmim l=5.72u w=5.72u
X1 vss vss cap_cmim l=5.72u w=5.72u
X2 vg c1 cap_cmim l=5.72u w=5.72u
Cw0 bs bsb 2.27862e-14
Cw1 bs c1 6.512e-17
.ends qc_int1

* qc_bias
.subckt qc_bias ibias pb nbf filt vdd vss
XMND ibias ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCNB ibias vss cap_cmim w=36.4e-6 l=36.4e-6 m=1
XMNP pb ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends qc_bias
