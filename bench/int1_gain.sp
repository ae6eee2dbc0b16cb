int1_gain: OTA1 DC gain over OUT1 +-0.2 V of its auto-zero level, qc_int1 alone

* SUPPLY
Vdd vdd 0 {vdd}

* FIXTURES
* Each copy has its own bias: 1 uA into a diode-connected NMOS for nb, and 1 uA out of a
* diode-connected PMOS for pb, the sizes of qc_bias's diodes. Static phases through 1 kOhm.
.subckt gain_bias nb pb vdd
inb vdd nb 1u
xmnb nb nb 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ipb pb 0 1u
xmpb pb pb vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends

* AUTO-ZERO COPY
* p1 closes vg to out1, so vg settles at OTA1's trip point; 0.5 pF of MIM stands for Cs2.
xba nba pba vdd gain_bias
raone aone vdd 1k
razero azero 0 1k
xaz vgaz vgaz vgaz aone azero azero aone azero aone azero aone azero aone azero nba pba vdd 0 qc_int1
xcsa vgaz 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1

* OPEN-LOOP COPY
* Every switch off; vg is swept around the trip point and oa loads on Cs2.
xbg nbg pbg vdd gain_bias
rgone gone vdd 1k
rgzero gzero 0 1k
xg vgg oag outg gzero gone gzero gone gzero gone gzero gone gzero gone gzero nbg pbg vdd 0 qc_int1
vgin vgg 0 dc 0.6
xcsg oag 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1

.control
op
let trip = v(vgaz)
set vtrip = "$&trip"
echo "trip_V = $vtrip"

let lo = $vtrip - 4m
let hi = $vtrip + 4m
dc vgin $&lo $&hi 10u
let gain = abs(deriv(v(oag)))
let inrange = abs(v(oag) - $vtrip) le 0.2
let covered = vecmax(inrange)
let gmask = gain * inrange + 1e9 * (1 - inrange)
let gmin = vecmin(gmask)
let gain_db = 20 * log10(gmin)
let span = vecmax(v(oag)) - vecmin(v(oag))
echo "out_span_V = $&span"
echo "in_range = $&covered"
echo "gain_dB = $&gain_db"
.endc
.end
