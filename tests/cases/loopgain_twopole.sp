loopgain_twopole: double-injection loop gain of ideal two-pole loops with known margins

* PARAMETERS
* Stage 1 sets the dominant pole; stage 2 drives the break point, whose load is the
* feedback divider, so both injections see finite impedances on each side.
.param gm1=1e-4 r1=1e7 c1=15.9155e-12
.param gm2=1e-2 r2=10k rf=10k rin=10k
.param c2a=0.72p c2b=0.1p cza=1f czc=0.5p

* LOOP: in -> stage 1 (inverting) -> stage 2 -> oa | break | out -> rf, rin -> in
.subckt twopole oa out c2=0.72p cz=1f
g1 a 0 in 0 {gm1}
r1 a 0 {r1}
c1 a 0 {c1}
g2 0 oa a 0 {gm2}
r2 oa 0 {r2}
c2 oa 0 {c2}
rf out in {rf}
cz out in {cz}
rin in 0 {rin}
.ends

* CASE A: SECOND POLE NEAR CROSSOVER
xav oaav outav twopole c2={c2a} cz={cza}
vzav outav oaav dc 0 ac 1
xai oaai outai twopole c2={c2a} cz={cza}
vsxai oaai nai 0
vsyai nai outai 0
izai 0 nai dc 0 ac 1

* CASE B: SECOND POLE FAR ABOVE CROSSOVER
xbv oabv outbv twopole c2={c2b} cz={cza}
vzbv outbv oabv dc 0 ac 1
xbi oabi outbi twopole c2={c2b} cz={cza}
vsxbi oabi nbi 0
vsybi nbi outbi 0
izbi 0 nbi dc 0 ac 1

* CASE C: CASE B WITH A ZERO AND POLE IN THE FEEDBACK JUST BELOW CROSSOVER (PHASE LEAD)
xcv oacv outcv twopole c2={c2b} cz={czc}
vzcv outcv oacv dc 0 ac 1
xci oaci outci twopole c2={c2b} cz={czc}
vsxci oaci nci 0
vsyci nci outci 0
izci 0 nci dc 0 ac 1

.control
ac dec 200 10 10g
let tva = -v(oaav) / v(outav)
let tia = -i(vsxai) / i(vsyai)
let ta = (tva * tia - 1) / (tva + tia + 2)
let tvb = -v(oabv) / v(outbv)
let tib = -i(vsxbi) / i(vsybi)
let tb = (tvb * tib - 1) / (tvb + tib + 2)
let tvc = -v(oacv) / v(outcv)
let tic = -i(vsxci) / i(vsyci)
let tc = (tvc * tic - 1) / (tvc + tic + 2)
let ma = mag(ta)
let mb = mag(tb)
let mc = mag(tc)
let pa = 180 + cph(ta) * 180 / pi
let pb = 180 + cph(tb) * 180 / pi
let pc = 180 + cph(tc) * 180 / pi
meas ac fu_a when ma=1 fall=last
meas ac fu_b when mb=1 fall=last
meas ac fu_c when mc=1 fall=last
meas ac pm_a find pa at=fu_a
meas ac pm_b find pb at=fu_b
meas ac pm_c find pc at=fu_c
echo "fu_a_hz = $&fu_a"
echo "fu_b_hz = $&fu_b"
echo "fu_c_hz = $&fu_c"
echo "pm_a_deg = $&pm_a"
echo "pm_b_deg = $&pm_b"
echo "pm_c_deg = $&pm_c"
.endc
.end
