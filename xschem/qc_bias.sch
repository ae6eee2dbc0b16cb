v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 40 0 0 {name=p1 lab=ibias}
C {opin.sym} -1200 80 0 0 {name=p2 lab=pb}
C {opin.sym} -1200 120 0 0 {name=p5 lab=nbf}
C {ipin.sym} -1200 160 0 0 {name=p6 lab=filt}
C {iopin.sym} -1200 200 0 0 {name=p3 lab=vdd}
C {iopin.sym} -1200 240 0 0 {name=p4 lab=vss}
T {BENCH CURRENT IN} -300 -300 0 0 0.4 0.4 {}
T {The 1 uA diode sets nb for every starving source; the mirror\noutputs sit beside their OTAs (qc_int1 x8 through nbf, qc_int2 x1 and its replica).} -300 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MND l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -180 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -180 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=vss}
T {2u/4u: same unit as every starving source, 8 um2 for flicker} -260 45 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CNB model=cap_cmim w=36.4e-6 l=36.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 100 30 0 1 {name=l6 lab=ibias}
T {2 pF: holds nb against the starving drains\nswinging through their Cgd; top plate on vss (see qc_clkgen)} 40 45 0 0 0.25 0.25 {}
T {PMOS BIAS} 400 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MNP l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=pb}
C {lab_pin.sym} 520 90 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 480 60 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 520 60 0 1 {name=l10 lab=vss}
T {1 uA into the PMOS diode} 440 105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=MPD l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 520 -90 0 1 {name=l11 lab=pb}
C {lab_pin.sym} 520 -150 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 480 -120 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 520 -120 0 1 {name=l14 lab=vdd}
T {4u/4u diode: the cascode feeds in qc_int1 are 1u/4u, 0.25 uA} 440 -75 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -120 0 0 {name=CPB model=cap_cmim w=25.7e-6 l=25.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -150 0 1 {name=l15 lab=pb}
C {lab_pin.sym} 800 -90 0 1 {name=l16 lab=vdd}
T {1 pF: pb to its source rail} 740 -75 0 0 0.25 0.25 {}
T {OTA1 STARVING GATE FILTER} 1200 -300 0 0 0.4 0.4 {}
T {OTA1's N input is degenerated at 100 kHz, so the diode's noise on nb reaches its input\nthrough the P side's gm alone. The filter is in while filt is high (the macro's busy);\nwhile idle the bypass lets CF charge from the diode in 9 us instead of RF CF = 0.3 ms.} 1200 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=RF
w=0.5e-6
l=90e-6
model=rhigh
body=vss
spiceprefix=X
b=119
m=1
value=32M}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} 1300 30 0 1 {name=l18 lab=nbf}
T {32 MOhm (120 x 90u/0.5u): 0.5 kHz with CF; its own noise on the gate,\nsqrt(4kT fp/(2 pi CF))/f, is about 2 nV at the input at 100 kHz. The starving\ngates' tunnelling (about 20 pA) drops 0.6 mV across it at tt.} 1240 45 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1600 60 0 0 {name=CF model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1600 90 0 1 {name=l20 lab=nbf}
T {10 pF: fp/CF = 5e13 as with 20 pF and 8 MOhm,\nbut the diode charges it in 9 us, not 16; top plate on vss} 1540 105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=MNBY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1320 -230 0 1 {name=l21 lab=ibias}
C {lab_pin.sym} 1320 -170 0 1 {name=l22 lab=nbf}
C {lab_pin.sym} 1280 -200 0 0 {name=l23 lab=filtb}
C {lab_pin.sym} 1320 -200 0 1 {name=l24 lab=vss}
T {bypass: gate at 0.9 V over nb, a few kOhm against\nthe diode's 40 kOhm; small, so its injection onto CF is under 0.1 mV} 1240 -155 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=MNBI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1720 -230 0 1 {name=l25 lab=filtb}
C {lab_pin.sym} 1720 -170 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1680 -200 0 0 {name=l27 lab=filt}
C {lab_pin.sym} 1720 -200 0 1 {name=l28 lab=vss}
T {filt inverter} 1640 -155 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=MPBI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1920 -170 0 1 {name=l29 lab=filtb}
C {lab_pin.sym} 1920 -230 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1880 -200 0 0 {name=l31 lab=filt}
C {lab_pin.sym} 1920 -200 0 1 {name=l32 lab=vdd}
