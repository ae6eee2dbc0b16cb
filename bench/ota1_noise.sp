ota1_noise: OTA1 input-referred noise at 100 kHz, bias diode, mirror and gate filter included

* SUPPLY
Vdd vdd 0 {vdd}

* FIXTURE
* One copy auto-zeroes to find the trip point; a second copy, switches open, has vg held there
* by the noise analysis' input source, and its own bias diode, mirror and gate filter, whose
* noise the starving source carries into the OTA. filt is high, as while the macro converts.
.subckt ota1_open vg oa out1 vdd
ibias vdd ibias 1u
xbias ibias pb nbf one vdd 0 qc_bias
rone one vdd 1k
rzero zero 0 1k
xint vg oa out1 zero one zero one zero one zero one zero one zero nbf pb vdd 0 qc_int1
xcs2 oa 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1
.ends
.subckt ota1_az vg vdd
ibias vdd ibias 1u
xbias ibias pb nbf one vdd 0 qc_bias
rone one vdd 1k
rzero zero 0 1k
xint vg vg vg one zero zero one zero one zero one zero one zero nbf pb vdd 0 qc_int1
xcs2 vg 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1
.ends

xaz vgaz vdd ota1_az
xn vgn oan outn vdd ota1_open
vin vgn 0 dc 0.6 ac 1

.control
op
let trip = v(vgaz)
set vtrip = "$&trip"
alter vin dc = $vtrip
op
let vo = v(oan)
echo "oa_at_trip_V = $&vo"

* the trailing 1 keeps each device's own spectrum
noise v(oan) vin dec 20 1k 10meg 1
setplot previous
let vn = inoise_spectrum
* ngspice gives the spectra in V/rtHz; 1k times 10^(40/20) is 100 kHz
let f100k = frequency[40]
let vn_nv = vn[40] * 1e9
echo "f_noise_Hz = $&f100k"
let vn10k = vn[20] * 1e9
echo "vn_10k_nV = $&vn10k"
echo "vn_nV = $&vn_nv"

* CONTRIBUTORS AT 100 KHZ
* bench/noise_parts.py ranks every device's spectrum from this plot, so the names need not
* survive the extraction, which renumbers qc_int1's devices.
set filetype=ascii
write noise1.raw
.endc
.end
