v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -600 -940 0 0 {name=p1 lab=out1}
C {opin.sym} -600 -910 0 0 {name=p2 lab=oa2}
C {iopin.sym} -560 -880 0 0 {name=p3 lab=out2}
C {opin.sym} -600 -850 0 0 {name=p4 lab=ref2}
C {ipin.sym} -600 -820 0 0 {name=p5 lab=p1}
C {ipin.sym} -600 -790 0 0 {name=p6 lab=p1b}
C {ipin.sym} -600 -760 0 0 {name=p7 lab=p2}
C {ipin.sym} -600 -730 0 0 {name=p8 lab=p2b}
C {ipin.sym} -600 -700 0 0 {name=p9 lab=p1d}
C {ipin.sym} -600 -670 0 0 {name=p10 lab=p1db}
C {ipin.sym} -600 -640 0 0 {name=p11 lab=p2d}
C {ipin.sym} -600 -610 0 0 {name=p12 lab=p2db}
C {ipin.sym} -600 -580 0 0 {name=p13 lab=bs}
C {ipin.sym} -600 -550 0 0 {name=p14 lab=bsb}
C {ipin.sym} -600 -520 0 0 {name=p15 lab=rst}
C {ipin.sym} -600 -490 0 0 {name=p16 lab=nb}
C {iopin.sym} -560 -460 0 0 {name=p17 lab=vdd}
C {iopin.sym} -560 -430 0 0 {name=p18 lab=vss}
T {OTA2, CURRENT-STARVED INVERTER} -300 -1000 0 0 0.4 0.4 {}
T {Trip point near mid-rail so that out2 keeps about 30 dB of gain over trip +-0.2 V at every corner.} -300 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -820 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -220 -850 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -220 -790 0 1 {name=l2 lab=oa2}
C {lab_pin.sym} -260 -820 0 0 {name=l3 lab=vg2}
C {lab_pin.sym} -220 -820 0 1 {name=l4 lab=vdd}
T {W/L 1/4: trip 0.42 to 0.74 V over corners, gain 40 dB} -300 -775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -640 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -220 -670 0 1 {name=l5 lab=oa2}
C {lab_pin.sym} -220 -610 0 1 {name=l6 lab=vn2}
C {lab_pin.sym} -260 -640 0 0 {name=l7 lab=vg2}
C {lab_pin.sym} -220 -640 0 1 {name=l8 lab=vss}
T {wide: low Vgs keeps vn2 >= 0.09 V at ss_cold} -300 -595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -460 0 0 {name=MS2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -220 -490 0 1 {name=l9 lab=vn2}
C {lab_pin.sym} -220 -430 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -260 -460 0 0 {name=l11 lab=nb}
C {lab_pin.sym} -220 -460 0 1 {name=l12 lab=vss}
T {mirrors the 2u/4u bias diode: 1 uA} -300 -415 0 0 0.2 0.2 {}
T {vn2 is not decoupled: a cap there adds gmn to gm above gmn/C, a doublet near
the crossover whose slow tail held 10 mV 0.5 us into p2. The steps are at most 0.1 pC,
which the 1 uA sink slews in 0.1 us.} -300 -380 0 0 0.25 0.25 {}
T {AZ2 SWITCH, CLOSED IN P1} 300 -1000 0 0 0.4 0.4 {}
T {Sits at the trip point: 1.8 kOhm there at ss_cold, 18 kOhm worst over trip +-0.2 V.} 300 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -820 0 0 {name=MAZN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 380 -850 0 1 {name=l13 lab=vg2}
C {lab_pin.sym} 380 -790 0 1 {name=l14 lab=out2}
C {lab_pin.sym} 340 -820 0 0 {name=l15 lab=p1}
C {lab_pin.sym} 380 -820 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -640 0 0 {name=MAZP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 380 -670 0 1 {name=l17 lab=out2}
C {lab_pin.sym} 380 -610 0 1 {name=l18 lab=vg2}
C {lab_pin.sym} 340 -640 0 0 {name=l19 lab=p1b}
C {lab_pin.sym} 380 -640 0 1 {name=l20 lab=vdd}
T {P twice N: equal share of the conduction at mid-rail} 300 -595 0 0 0.2 0.2 {}
T {CINT2 AND ITS OUT2 SWITCH, CLOSED IN P2} 900 -1000 0 0 0.4 0.4 {}
T {Inside the loop: its pole with out2 stays far above the loop bandwidth.} 900 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 960 -820 0 0 {name=CINT2 model=cap_cmim w=31.57e-6 l=31.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -850 0 1 {name=l21 lab=vg2}
C {lab_pin.sym} 960 -790 0 1 {name=l22 lab=c2}
T {1.5 pF: 31.57 um square} 900 -775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -820 0 0 {name=MXN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1180 -850 0 1 {name=l23 lab=c2}
C {lab_pin.sym} 1180 -790 0 1 {name=l24 lab=out2}
C {lab_pin.sym} 1140 -820 0 0 {name=l25 lab=p2}
C {lab_pin.sym} 1180 -820 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -640 0 0 {name=MXP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1180 -670 0 1 {name=l27 lab=out2}
C {lab_pin.sym} 1180 -610 0 1 {name=l28 lab=c2}
C {lab_pin.sym} 1140 -640 0 0 {name=l29 lab=p2b}
C {lab_pin.sym} 1180 -640 0 1 {name=l30 lab=vdd}
T {45 kOhm worst at ss_cold with 0.04 pF on out2: pole near 90 MHz} 1100 -595 0 0 0.2 0.2 {}
T {RESET OF CINT2} 1500 -1000 0 0 0.4 0.4 {}
T {A whole cycle long, so the minimum leaks least.} 1500 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -820 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1580 -850 0 1 {name=l31 lab=c2}
C {lab_pin.sym} 1580 -790 0 1 {name=l32 lab=vg2}
C {lab_pin.sym} 1540 -820 0 0 {name=l33 lab=rst}
C {lab_pin.sym} 1580 -820 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -640 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1580 -670 0 1 {name=l35 lab=vg2}
C {lab_pin.sym} 1580 -610 0 1 {name=l36 lab=c2}
C {lab_pin.sym} 1540 -640 0 0 {name=l37 lab=rstb}
C {lab_pin.sym} 1580 -640 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -820 0 0 {name=MIRN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1880 -850 0 1 {name=l39 lab=rstb}
C {lab_pin.sym} 1880 -790 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1840 -820 0 0 {name=l41 lab=rst}
C {lab_pin.sym} 1880 -820 0 1 {name=l42 lab=vss}
T {minimum: one TG gate} 1800 -775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -640 0 0 {name=MIRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1880 -670 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1880 -610 0 1 {name=l44 lab=rstb}
C {lab_pin.sym} 1840 -640 0 0 {name=l45 lab=rst}
C {lab_pin.sym} 1880 -640 0 1 {name=l46 lab=vdd}
T {INPUT CAPACITOR} 300 -400 0 0 0.4 0.4 {}
T {Bottom plate on out1, whose driver charges its parasitic.} 300 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 360 -280 0 0 {name=CS2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -310 0 1 {name=l47 lab=vg2}
C {lab_pin.sym} 360 -250 0 1 {name=l48 lab=out1}
T {0.5 pF: 18.2 um square} 300 -235 0 0 0.2 0.2 {}
T {CREF2 AND ITS PLATE DRIVER} 900 -400 0 0 0.4 0.4 {}
T {plate = bsb in p1d, bs in p2d, floating in the gaps: a step of vdd (bs - bsb) in p2.} 900 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 960 -280 0 0 {name=CREF2 model=cap_cmim w=4.637e-6 l=4.637e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -310 0 1 {name=l49 lab=vg2}
C {lab_pin.sym} 960 -250 0 1 {name=l50 lab=pl2}
T {33 fF: 4.637 um square} 900 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -280 0 0 {name=MPAN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1180 -310 0 1 {name=l51 lab=pl2}
C {lab_pin.sym} 1180 -250 0 1 {name=l52 lab=bsb}
C {lab_pin.sym} 1140 -280 0 0 {name=l53 lab=p1d}
C {lab_pin.sym} 1180 -280 0 1 {name=l54 lab=vss}
T {minimum: 33 fF from a rail settles in ns} 1100 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -100 0 0 {name=MPAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1180 -130 0 1 {name=l55 lab=bsb}
C {lab_pin.sym} 1180 -70 0 1 {name=l56 lab=pl2}
C {lab_pin.sym} 1140 -100 0 0 {name=l57 lab=p1db}
C {lab_pin.sym} 1180 -100 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -280 0 0 {name=MPBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1480 -310 0 1 {name=l59 lab=pl2}
C {lab_pin.sym} 1480 -250 0 1 {name=l60 lab=bs}
C {lab_pin.sym} 1440 -280 0 0 {name=l61 lab=p2d}
C {lab_pin.sym} 1480 -280 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -100 0 0 {name=MPBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1480 -130 0 1 {name=l63 lab=bs}
C {lab_pin.sym} 1480 -70 0 1 {name=l64 lab=pl2}
C {lab_pin.sym} 1440 -100 0 0 {name=l65 lab=p2db}
C {lab_pin.sym} 1480 -100 0 1 {name=l66 lab=vdd}
T {REF2, HALF-SIZE REPLICA OF OTA2} -300 -120 0 0 0.4 0.4 {}
T {Same current density, input tied to output: it sits at OTA2 trip point, 0.5 uA.} -300 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 40 0 0 {name=MPR l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -220 10 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -220 70 0 1 {name=l68 lab=ref2}
C {lab_pin.sym} -260 40 0 0 {name=l69 lab=ref2}
C {lab_pin.sym} -220 40 0 1 {name=l70 lab=vdd}
T {half of MP2 by length: at 0.5u width the replica sat 20 mV off} -300 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 220 0 0 {name=MNR l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -220 190 0 1 {name=l71 lab=ref2}
C {lab_pin.sym} -220 250 0 1 {name=l72 lab=vnr}
C {lab_pin.sym} -260 220 0 0 {name=l73 lab=ref2}
C {lab_pin.sym} -220 220 0 1 {name=l74 lab=vss}
T {half of MN2} -300 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 400 0 0 {name=MSR l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -220 370 0 1 {name=l75 lab=vnr}
C {lab_pin.sym} -220 430 0 1 {name=l76 lab=vss}
C {lab_pin.sym} -260 400 0 0 {name=l77 lab=nb}
C {lab_pin.sym} -220 400 0 1 {name=l78 lab=vss}
T {half of MS2} -300 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 40 0 0 {name=CR2 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 10 0 1 {name=l79 lab=ref2}
C {lab_pin.sym} 0 70 0 1 {name=l80 lab=vss}
T {1 pF: holds ref2 against comparator kickback} -60 85 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 40 0 0 {name=CO2 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 10 0 1 {name=l81 lab=oa2}
C {lab_pin.sym} 300 70 0 1 {name=l82 lab=vss}
T {1 pF, as on ref2: the comparator's kickback moves oa2 and ref2 alike} 240 85 0 0 0.2 0.2 {}
T {(threshold -4.3..+0.2 mV against +11..+15 mV without it, 24-cycle macro run, tt)} 240 105 0 0 0.2 0.2 {}
