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
let inb = @n.xn.xint.xmns.nsg13_lv_nmos[ids] * 1e6
echo "i_starve_uA = $&inb"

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

* CONTRIBUTORS AT 100 KHZ, REFERRED TO THE INPUT
* Device names are the schematic's.
let gain = onoise_spectrum[40] / inoise_spectrum[40]
let c = onoise_n.xn.xint.xmpin.nsg13_lv_pmos[40] / gain * 1e9
echo "vn_input_p_nV = $&c"
let c = onoise_n.xn.xint.xmpin.nsg13_lv_pmos_flicker[40] / gain * 1e9
echo "vn_input_p_flicker_nV = $&c"
let c = onoise_n.xn.xint.xmns.nsg13_lv_nmos[40] / gain * 1e9
echo "vn_starve_nV = $&c"
let c = onoise_n.xn.xint.xmns.nsg13_lv_nmos_flicker[40] / gain * 1e9
echo "vn_starve_flicker_nV = $&c"
let c = onoise_n.xn.xint.xmnin.nsg13_lv_nmos[40] / gain * 1e9
echo "vn_input_n_nV = $&c"
let c = onoise_n.xn.xint.xmpt.nsg13_lv_pmos[40] / gain * 1e9
echo "vn_triode_p_nV = $&c"
let c = onoise_n.xn.xbias.xrf.nr1[40] / gain * 1e9
echo "vn_filter_r_nV = $&c"
let c = onoise_n.xn.xbias.xmnd.nsg13_lv_nmos[40] / gain * 1e9
echo "vn_bias_diode_nV = $&c"
let c1 = onoise_n.xn.xint.xmpcd.nsg13_lv_pmos[40]
let c2 = onoise_n.xn.xint.xmncsk.nsg13_lv_nmos[40]
let c3 = onoise_n.xn.xint.xmpcf.nsg13_lv_pmos[40]
let c4 = onoise_n.xn.xint.xmncd.nsg13_lv_nmos[40]
let c = sqrt(c1^2 + c2^2 + c3^2 + c4^2) / gain * 1e9
echo "vn_cascode_bias_nV = $&c"
.endc
.end
