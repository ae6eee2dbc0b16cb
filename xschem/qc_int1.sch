v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 40 0 0 {name=p1 lab=vg}
C {opin.sym} -1200 80 0 0 {name=p2 lab=oa}
C {iopin.sym} -1200 120 0 0 {name=p3 lab=out1}
C {ipin.sym} -1200 160 0 0 {name=p4 lab=p1}
C {ipin.sym} -1200 200 0 0 {name=p5 lab=p1b}
C {ipin.sym} -1200 240 0 0 {name=p6 lab=p2}
C {ipin.sym} -1200 280 0 0 {name=p7 lab=p2b}
C {ipin.sym} -1200 320 0 0 {name=p8 lab=p1d}
C {ipin.sym} -1200 360 0 0 {name=p9 lab=p1db}
C {ipin.sym} -1200 400 0 0 {name=p10 lab=p2d}
C {ipin.sym} -1200 440 0 0 {name=p11 lab=p2db}
C {ipin.sym} -1200 480 0 0 {name=p12 lab=bs}
C {ipin.sym} -1200 520 0 0 {name=p13 lab=bsb}
C {ipin.sym} -1200 560 0 0 {name=p14 lab=rst}
C {ipin.sym} -1200 600 0 0 {name=p15 lab=nb}
C {ipin.sym} -1200 640 0 0 {name=p16 lab=pb}
C {iopin.sym} -1200 680 0 0 {name=p17 lab=vdd}
C {iopin.sym} -1200 720 0 0 {name=p18 lab=vss}
T {oa is the OTA drain and out1 the integrator node; the macro joins them.\nThey are two ports so that a testbench can break the loop there.} -1200 -120 0 0 0.25 0.25 {}
T {OTA1: CASCODED CURRENT-STARVED INVERTER} 0 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPT l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=13.6p ps=80.68u pd=80.68u}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=vp}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {40u/0.13u in triode, gate at vss: 84 Ohm, 0.6 mV at tt, so only the N side sets\nthe current; its noise on vp is 2 nV at the input (4.5 nV with 20u/0.5u)} -60 -555 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MPIN l=1u w=160u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=54.4p ad=54.4p ps=320.7u pd=320.7u}
C {lab_pin.sym} 20 -420 0 1 {name=l5 lab=xp}
C {lab_pin.sym} 20 -480 0 1 {name=l6 lab=vp}
C {lab_pin.sym} -20 -450 0 0 {name=l7 lab=vg}
C {lab_pin.sym} 20 -450 0 1 {name=l8 lab=vdd}
T {160u/1u: at 100 kHz only this gm refers the noise to the input, so deep weak\ninversion for gm/I and 160 um2 for flicker; its gate tunnelling, mostly at the\noverlaps, is most of the leakage into vg} -60 -405 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPCAS l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 20 -270 0 1 {name=l9 lab=oa}
C {lab_pin.sym} 20 -330 0 1 {name=l10 lab=xp}
C {lab_pin.sym} -20 -300 0 0 {name=l11 lab=vcasp}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=vdd}
T {20u/0.5u cascode} -60 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MNCAS l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 20 -180 0 1 {name=l13 lab=oa}
C {lab_pin.sym} 20 -120 0 1 {name=l14 lab=xn}
C {lab_pin.sym} -20 -150 0 0 {name=l15 lab=vcasn}
C {lab_pin.sym} 20 -150 0 1 {name=l16 lab=vss}
T {10u/0.5u cascode} -60 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNIN l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=xn}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=vn}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=vg}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
T {4u/2u: weak inversion, 8 um2} -60 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNS l=4u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 120 0 1 {name=l21 lab=vn}
C {lab_pin.sym} 20 180 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 20 150 0 1 {name=l24 lab=vss}
T {8 x 2u/4u from the 1 uA diode through the filter: 7.6 uA at tt, the only current source\nof the stack; at 100 kHz its noise current reaches oa whole, so the top of\nthe budget, with noise falling as 1/sqrt(I); 64 um2 of gate for flicker} -60 195 0 0 0.25 0.25 {}
T {VIRTUAL RAILS} 400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=CVP model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -630 0 1 {name=l25 lab=vp}
C {lab_pin.sym} 400 -570 0 1 {name=l26 lab=vdd}
T {4 pF: class-AB charge for slewing} 340 -555 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=CVN model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 120 0 1 {name=l27 lab=vn}
C {lab_pin.sym} 400 180 0 1 {name=l28 lab=vss}
T {4 pF} 340 195 0 0 0.25 0.25 {}
T {CASCODE BIAS FROM THE VIRTUAL RAILS} 800 -700 0 0 0.4 0.4 {}
T {Each diode rides on its rail, so the input devices keep about 0.1 V\nof Vds at every corner instead of a supply-referred share.} 800 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -450 0 0 {name=MPCD l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 -420 0 1 {name=l29 lab=vcasp}
C {lab_pin.sym} 820 -480 0 1 {name=l30 lab=vp}
C {lab_pin.sym} 780 -450 0 0 {name=l31 lab=vcasp}
C {lab_pin.sym} 820 -450 0 1 {name=l32 lab=vdd}
T {0.5u/8u diode at 0.25 uA: 0.17 V of Vds for MPIN (0.09 V with 0.5u/4u,\nwhere MPIN's gds let vcasp's noise through at 5 nV)} 740 -405 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MNCSK l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 -330 0 1 {name=l33 lab=vcasp}
C {lab_pin.sym} 820 -270 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 780 -300 0 0 {name=l35 lab=nb}
C {lab_pin.sym} 820 -300 0 1 {name=l36 lab=vss}
T {0.5u/4u: 0.25 uA from nb} 740 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -450 0 0 {name=CCP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -480 0 1 {name=l37 lab=vcasp}
C {lab_pin.sym} 1000 -420 0 1 {name=l38 lab=vp}
T {0.5 pF: vcasp follows vp} 940 -405 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPCF l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 -70 0 1 {name=l39 lab=vcasn}
C {lab_pin.sym} 820 -130 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 820 -100 0 1 {name=l42 lab=vdd}
T {1u/4u: 0.25 uA from pb} 740 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=MNCD l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 20 0 1 {name=l43 lab=vcasn}
C {lab_pin.sym} 820 80 0 1 {name=l44 lab=vn}
C {lab_pin.sym} 780 50 0 0 {name=l45 lab=vcasn}
C {lab_pin.sym} 820 50 0 1 {name=l46 lab=vss}
T {0.3u/8u diode at 0.25 uA: 22 times the density of MNCAS} 740 95 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 50 0 0 {name=CCN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 20 0 1 {name=l47 lab=vcasn}
C {lab_pin.sym} 1000 80 0 1 {name=l48 lab=vn}
T {0.5 pF: vcasn follows vn} 940 95 0 0 0.25 0.25 {}
T {AUTO-ZERO AND INTEGRATOR SWITCHES} 1400 -700 0 0 0.4 0.4 {}
T {These sit at the trip point inside the OTA loop: 3u N and 6u P measure up to\n28.7 kOhm at ss_cold over trip +-0.2 V (1.5 kOhm at tt); both OTA1 margins\nand the settling hold with it, which is the budget. A 2u P would leak 0.06 nA less\ninto vg at ff_hot, but its injection no longer balances the N's: the offset then\ndrifts 0.11 mV from the trim conditions to ff_hot.} 1400 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -550 0 0 {name=MNAZ l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1420 -580 0 1 {name=l49 lab=vg}
C {lab_pin.sym} 1420 -520 0 1 {name=l50 lab=out1}
C {lab_pin.sym} 1380 -550 0 0 {name=l51 lab=p1}
C {lab_pin.sym} 1420 -550 0 1 {name=l52 lab=vss}
T {AZ: vg to out1 in p1} 1340 -505 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -550 0 0 {name=MPAZ l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1620 -520 0 1 {name=l53 lab=vg}
C {lab_pin.sym} 1620 -580 0 1 {name=l54 lab=out1}
C {lab_pin.sym} 1580 -550 0 0 {name=l55 lab=p1b}
C {lab_pin.sym} 1620 -550 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -350 0 0 {name=MNI l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1420 -380 0 1 {name=l57 lab=c1}
C {lab_pin.sym} 1420 -320 0 1 {name=l58 lab=out1}
C {lab_pin.sym} 1380 -350 0 0 {name=l59 lab=p2}
C {lab_pin.sym} 1420 -350 0 1 {name=l60 lab=vss}
T {Cint1 to out1 in p2} 1340 -305 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -350 0 0 {name=MPI l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1620 -320 0 1 {name=l61 lab=c1}
C {lab_pin.sym} 1620 -380 0 1 {name=l62 lab=out1}
C {lab_pin.sym} 1580 -350 0 0 {name=l63 lab=p2b}
C {lab_pin.sym} 1620 -350 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -150 0 0 {name=MNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 -180 0 1 {name=l65 lab=c1}
C {lab_pin.sym} 1420 -120 0 1 {name=l66 lab=vg}
C {lab_pin.sym} 1380 -150 0 0 {name=l67 lab=rst}
C {lab_pin.sym} 1420 -150 0 1 {name=l68 lab=vss}
T {reset: shorts Cint1 for the whole first cycle;\n1u N and 2u P (0.3 us with Cint1 at ss_cold), small for their leakage into vg} 1340 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=MPR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 -120 0 1 {name=l69 lab=c1}
C {lab_pin.sym} 1620 -180 0 1 {name=l70 lab=vg}
C {lab_pin.sym} 1580 -150 0 0 {name=l71 lab=rstb}
C {lab_pin.sym} 1620 -150 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 50 0 0 {name=MNRI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1420 20 0 1 {name=l73 lab=rstb}
C {lab_pin.sym} 1420 80 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1380 50 0 0 {name=l75 lab=rst}
C {lab_pin.sym} 1420 50 0 1 {name=l76 lab=vss}
T {rst inverter} 1340 95 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 50 0 0 {name=MPRI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1620 80 0 1 {name=l77 lab=rstb}
C {lab_pin.sym} 1620 20 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1580 50 0 0 {name=l79 lab=rst}
C {lab_pin.sym} 1620 50 0 1 {name=l80 lab=vdd}
T {CREF, 200 FF} 2200 -700 0 0 0.4 0.4 {}
T {Four 50 fF units (5.72 um) on one plate, at the centre of Cint1's 8 x 8 unit array.\nThe plate takes bs in p1d and bsb in p2d, so it steps by -vdd (2 bs - 1).} 2200 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -550 0 0 {name=CREF0 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -580 0 1 {name=l83 lab=vg}
C {lab_pin.sym} 2200 -520 0 1 {name=l84 lab=cref}
C {sg13g2_pr/cap_cmim.sym} 2350 -550 0 0 {name=CREF1 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2350 -580 0 1 {name=l85 lab=vg}
C {lab_pin.sym} 2350 -520 0 1 {name=l86 lab=cref}
C {sg13g2_pr/cap_cmim.sym} 2500 -550 0 0 {name=CREF2 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -580 0 1 {name=l87 lab=vg}
C {lab_pin.sym} 2500 -520 0 1 {name=l88 lab=cref}
C {sg13g2_pr/cap_cmim.sym} 2650 -550 0 0 {name=CREF3 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2650 -580 0 1 {name=l89 lab=vg}
C {lab_pin.sym} 2650 -520 0 1 {name=l90 lab=cref}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MNRA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 -230 0 1 {name=l95 lab=cref}
C {lab_pin.sym} 2220 -170 0 1 {name=l96 lab=bs}
C {lab_pin.sym} 2180 -200 0 0 {name=l97 lab=p1d}
C {lab_pin.sym} 2220 -200 0 1 {name=l98 lab=vss}
T {bs in p1d: rail levels, so minimum width} 2140 -155 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MPRA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2420 -170 0 1 {name=l99 lab=cref}
C {lab_pin.sym} 2420 -230 0 1 {name=l100 lab=bs}
C {lab_pin.sym} 2380 -200 0 0 {name=l101 lab=p1db}
C {lab_pin.sym} 2420 -200 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNRB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 -30 0 1 {name=l103 lab=cref}
C {lab_pin.sym} 2220 30 0 1 {name=l104 lab=bsb}
C {lab_pin.sym} 2180 0 0 0 {name=l105 lab=p2d}
C {lab_pin.sym} 2220 0 0 1 {name=l106 lab=vss}
T {bsb in p2d} 2140 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPRB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2420 30 0 1 {name=l107 lab=cref}
C {lab_pin.sym} 2420 -30 0 1 {name=l108 lab=bsb}
C {lab_pin.sym} 2380 0 0 0 {name=l109 lab=p2db}
C {lab_pin.sym} 2420 0 0 1 {name=l110 lab=vdd}
T {CINT1, 3.0 PF} 3000 -700 0 0 0.4 0.4 {}
T {60 units of the Cref unit (5.72 um, 50 fF), so that Cref/Cint1 holds against gradients.\n1.32 V x 0.41 pC a cycle stays within +-0.2 V. Top plates on vg, bottom plates on the driven side.} 3000 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -550 0 0 {name=CINT1_0 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -580 0 1 {name=l200 lab=vg}
C {lab_pin.sym} 3000 -520 0 1 {name=l201 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3150 -550 0 0 {name=CINT1_1 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3150 -580 0 1 {name=l202 lab=vg}
C {lab_pin.sym} 3150 -520 0 1 {name=l203 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3300 -550 0 0 {name=CINT1_2 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -580 0 1 {name=l204 lab=vg}
C {lab_pin.sym} 3300 -520 0 1 {name=l205 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3450 -550 0 0 {name=CINT1_3 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3450 -580 0 1 {name=l206 lab=vg}
C {lab_pin.sym} 3450 -520 0 1 {name=l207 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3600 -550 0 0 {name=CINT1_4 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -580 0 1 {name=l208 lab=vg}
C {lab_pin.sym} 3600 -520 0 1 {name=l209 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3750 -550 0 0 {name=CINT1_5 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3750 -580 0 1 {name=l210 lab=vg}
C {lab_pin.sym} 3750 -520 0 1 {name=l211 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3900 -550 0 0 {name=CINT1_6 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -580 0 1 {name=l212 lab=vg}
C {lab_pin.sym} 3900 -520 0 1 {name=l213 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4050 -550 0 0 {name=CINT1_7 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4050 -580 0 1 {name=l214 lab=vg}
C {lab_pin.sym} 4050 -520 0 1 {name=l215 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4200 -550 0 0 {name=CINT1_8 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 -580 0 1 {name=l216 lab=vg}
C {lab_pin.sym} 4200 -520 0 1 {name=l217 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4350 -550 0 0 {name=CINT1_9 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4350 -580 0 1 {name=l218 lab=vg}
C {lab_pin.sym} 4350 -520 0 1 {name=l219 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3000 -380 0 0 {name=CINT1_10 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -410 0 1 {name=l220 lab=vg}
C {lab_pin.sym} 3000 -350 0 1 {name=l221 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3150 -380 0 0 {name=CINT1_11 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3150 -410 0 1 {name=l222 lab=vg}
C {lab_pin.sym} 3150 -350 0 1 {name=l223 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3300 -380 0 0 {name=CINT1_12 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -410 0 1 {name=l224 lab=vg}
C {lab_pin.sym} 3300 -350 0 1 {name=l225 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3450 -380 0 0 {name=CINT1_13 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3450 -410 0 1 {name=l226 lab=vg}
C {lab_pin.sym} 3450 -350 0 1 {name=l227 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3600 -380 0 0 {name=CINT1_14 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -410 0 1 {name=l228 lab=vg}
C {lab_pin.sym} 3600 -350 0 1 {name=l229 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3750 -380 0 0 {name=CINT1_15 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3750 -410 0 1 {name=l230 lab=vg}
C {lab_pin.sym} 3750 -350 0 1 {name=l231 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3900 -380 0 0 {name=CINT1_16 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -410 0 1 {name=l232 lab=vg}
C {lab_pin.sym} 3900 -350 0 1 {name=l233 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4050 -380 0 0 {name=CINT1_17 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4050 -410 0 1 {name=l234 lab=vg}
C {lab_pin.sym} 4050 -350 0 1 {name=l235 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4200 -380 0 0 {name=CINT1_18 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 -410 0 1 {name=l236 lab=vg}
C {lab_pin.sym} 4200 -350 0 1 {name=l237 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4350 -380 0 0 {name=CINT1_19 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4350 -410 0 1 {name=l238 lab=vg}
C {lab_pin.sym} 4350 -350 0 1 {name=l239 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3000 -210 0 0 {name=CINT1_20 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -240 0 1 {name=l240 lab=vg}
C {lab_pin.sym} 3000 -180 0 1 {name=l241 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3150 -210 0 0 {name=CINT1_21 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3150 -240 0 1 {name=l242 lab=vg}
C {lab_pin.sym} 3150 -180 0 1 {name=l243 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3300 -210 0 0 {name=CINT1_22 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -240 0 1 {name=l244 lab=vg}
C {lab_pin.sym} 3300 -180 0 1 {name=l245 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3450 -210 0 0 {name=CINT1_23 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3450 -240 0 1 {name=l246 lab=vg}
C {lab_pin.sym} 3450 -180 0 1 {name=l247 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3600 -210 0 0 {name=CINT1_24 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -240 0 1 {name=l248 lab=vg}
C {lab_pin.sym} 3600 -180 0 1 {name=l249 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3750 -210 0 0 {name=CINT1_25 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3750 -240 0 1 {name=l250 lab=vg}
C {lab_pin.sym} 3750 -180 0 1 {name=l251 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3900 -210 0 0 {name=CINT1_26 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -240 0 1 {name=l252 lab=vg}
C {lab_pin.sym} 3900 -180 0 1 {name=l253 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4050 -210 0 0 {name=CINT1_27 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4050 -240 0 1 {name=l254 lab=vg}
C {lab_pin.sym} 4050 -180 0 1 {name=l255 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4200 -210 0 0 {name=CINT1_28 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 -240 0 1 {name=l256 lab=vg}
C {lab_pin.sym} 4200 -180 0 1 {name=l257 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4350 -210 0 0 {name=CINT1_29 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4350 -240 0 1 {name=l258 lab=vg}
C {lab_pin.sym} 4350 -180 0 1 {name=l259 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3000 -40 0 0 {name=CINT1_30 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -70 0 1 {name=l260 lab=vg}
C {lab_pin.sym} 3000 -10 0 1 {name=l261 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3150 -40 0 0 {name=CINT1_31 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3150 -70 0 1 {name=l262 lab=vg}
C {lab_pin.sym} 3150 -10 0 1 {name=l263 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3300 -40 0 0 {name=CINT1_32 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -70 0 1 {name=l264 lab=vg}
C {lab_pin.sym} 3300 -10 0 1 {name=l265 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3450 -40 0 0 {name=CINT1_33 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3450 -70 0 1 {name=l266 lab=vg}
C {lab_pin.sym} 3450 -10 0 1 {name=l267 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3600 -40 0 0 {name=CINT1_34 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -70 0 1 {name=l268 lab=vg}
C {lab_pin.sym} 3600 -10 0 1 {name=l269 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3750 -40 0 0 {name=CINT1_35 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3750 -70 0 1 {name=l270 lab=vg}
C {lab_pin.sym} 3750 -10 0 1 {name=l271 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3900 -40 0 0 {name=CINT1_36 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -70 0 1 {name=l272 lab=vg}
C {lab_pin.sym} 3900 -10 0 1 {name=l273 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4050 -40 0 0 {name=CINT1_37 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4050 -70 0 1 {name=l274 lab=vg}
C {lab_pin.sym} 4050 -10 0 1 {name=l275 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4200 -40 0 0 {name=CINT1_38 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 -70 0 1 {name=l276 lab=vg}
C {lab_pin.sym} 4200 -10 0 1 {name=l277 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4350 -40 0 0 {name=CINT1_39 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4350 -70 0 1 {name=l278 lab=vg}
C {lab_pin.sym} 4350 -10 0 1 {name=l279 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3000 130 0 0 {name=CINT1_40 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 100 0 1 {name=l280 lab=vg}
C {lab_pin.sym} 3000 160 0 1 {name=l281 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3150 130 0 0 {name=CINT1_41 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3150 100 0 1 {name=l282 lab=vg}
C {lab_pin.sym} 3150 160 0 1 {name=l283 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3300 130 0 0 {name=CINT1_42 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 100 0 1 {name=l284 lab=vg}
C {lab_pin.sym} 3300 160 0 1 {name=l285 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3450 130 0 0 {name=CINT1_43 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3450 100 0 1 {name=l286 lab=vg}
C {lab_pin.sym} 3450 160 0 1 {name=l287 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3600 130 0 0 {name=CINT1_44 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 100 0 1 {name=l288 lab=vg}
C {lab_pin.sym} 3600 160 0 1 {name=l289 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3750 130 0 0 {name=CINT1_45 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3750 100 0 1 {name=l290 lab=vg}
C {lab_pin.sym} 3750 160 0 1 {name=l291 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3900 130 0 0 {name=CINT1_46 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 100 0 1 {name=l292 lab=vg}
C {lab_pin.sym} 3900 160 0 1 {name=l293 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4050 130 0 0 {name=CINT1_47 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4050 100 0 1 {name=l294 lab=vg}
C {lab_pin.sym} 4050 160 0 1 {name=l295 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4200 130 0 0 {name=CINT1_48 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 100 0 1 {name=l296 lab=vg}
C {lab_pin.sym} 4200 160 0 1 {name=l297 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4350 130 0 0 {name=CINT1_49 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4350 100 0 1 {name=l298 lab=vg}
C {lab_pin.sym} 4350 160 0 1 {name=l299 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3000 300 0 0 {name=CINT1_50 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 270 0 1 {name=l300 lab=vg}
C {lab_pin.sym} 3000 330 0 1 {name=l301 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3150 300 0 0 {name=CINT1_51 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3150 270 0 1 {name=l302 lab=vg}
C {lab_pin.sym} 3150 330 0 1 {name=l303 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3300 300 0 0 {name=CINT1_52 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 270 0 1 {name=l304 lab=vg}
C {lab_pin.sym} 3300 330 0 1 {name=l305 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3450 300 0 0 {name=CINT1_53 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3450 270 0 1 {name=l306 lab=vg}
C {lab_pin.sym} 3450 330 0 1 {name=l307 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3600 300 0 0 {name=CINT1_54 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 270 0 1 {name=l308 lab=vg}
C {lab_pin.sym} 3600 330 0 1 {name=l309 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3750 300 0 0 {name=CINT1_55 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3750 270 0 1 {name=l310 lab=vg}
C {lab_pin.sym} 3750 330 0 1 {name=l311 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 3900 300 0 0 {name=CINT1_56 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 270 0 1 {name=l312 lab=vg}
C {lab_pin.sym} 3900 330 0 1 {name=l313 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4050 300 0 0 {name=CINT1_57 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4050 270 0 1 {name=l314 lab=vg}
C {lab_pin.sym} 4050 330 0 1 {name=l315 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4200 300 0 0 {name=CINT1_58 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 270 0 1 {name=l316 lab=vg}
C {lab_pin.sym} 4200 330 0 1 {name=l317 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 4350 300 0 0 {name=CINT1_59 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4350 270 0 1 {name=l318 lab=vg}
C {lab_pin.sym} 4350 330 0 1 {name=l319 lab=c1}
T {DUMMIES} 4700 -700 0 0 0.4 0.4 {}
T {A ring of 36 units around the 8 x 8 array, both plates on vss.} 4700 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4700 -550 0 0 {name=CDUM0 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4700 -580 0 1 {name=l320 lab=vss}
C {lab_pin.sym} 4700 -520 0 1 {name=l321 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4850 -550 0 0 {name=CDUM1 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4850 -580 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 4850 -520 0 1 {name=l323 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5000 -550 0 0 {name=CDUM2 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -580 0 1 {name=l324 lab=vss}
C {lab_pin.sym} 5000 -520 0 1 {name=l325 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5150 -550 0 0 {name=CDUM3 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5150 -580 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 5150 -520 0 1 {name=l327 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5300 -550 0 0 {name=CDUM4 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5300 -580 0 1 {name=l328 lab=vss}
C {lab_pin.sym} 5300 -520 0 1 {name=l329 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5450 -550 0 0 {name=CDUM5 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5450 -580 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 5450 -520 0 1 {name=l331 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4700 -380 0 0 {name=CDUM6 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4700 -410 0 1 {name=l332 lab=vss}
C {lab_pin.sym} 4700 -350 0 1 {name=l333 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4850 -380 0 0 {name=CDUM7 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4850 -410 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 4850 -350 0 1 {name=l335 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5000 -380 0 0 {name=CDUM8 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -410 0 1 {name=l336 lab=vss}
C {lab_pin.sym} 5000 -350 0 1 {name=l337 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5150 -380 0 0 {name=CDUM9 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5150 -410 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 5150 -350 0 1 {name=l339 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5300 -380 0 0 {name=CDUM10 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5300 -410 0 1 {name=l340 lab=vss}
C {lab_pin.sym} 5300 -350 0 1 {name=l341 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5450 -380 0 0 {name=CDUM11 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5450 -410 0 1 {name=l342 lab=vss}
C {lab_pin.sym} 5450 -350 0 1 {name=l343 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4700 -210 0 0 {name=CDUM12 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4700 -240 0 1 {name=l344 lab=vss}
C {lab_pin.sym} 4700 -180 0 1 {name=l345 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4850 -210 0 0 {name=CDUM13 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4850 -240 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 4850 -180 0 1 {name=l347 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5000 -210 0 0 {name=CDUM14 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -240 0 1 {name=l348 lab=vss}
C {lab_pin.sym} 5000 -180 0 1 {name=l349 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5150 -210 0 0 {name=CDUM15 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5150 -240 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 5150 -180 0 1 {name=l351 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5300 -210 0 0 {name=CDUM16 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5300 -240 0 1 {name=l352 lab=vss}
C {lab_pin.sym} 5300 -180 0 1 {name=l353 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5450 -210 0 0 {name=CDUM17 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5450 -240 0 1 {name=l354 lab=vss}
C {lab_pin.sym} 5450 -180 0 1 {name=l355 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4700 -40 0 0 {name=CDUM18 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4700 -70 0 1 {name=l356 lab=vss}
C {lab_pin.sym} 4700 -10 0 1 {name=l357 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4850 -40 0 0 {name=CDUM19 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4850 -70 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 4850 -10 0 1 {name=l359 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5000 -40 0 0 {name=CDUM20 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -70 0 1 {name=l360 lab=vss}
C {lab_pin.sym} 5000 -10 0 1 {name=l361 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5150 -40 0 0 {name=CDUM21 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5150 -70 0 1 {name=l362 lab=vss}
C {lab_pin.sym} 5150 -10 0 1 {name=l363 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5300 -40 0 0 {name=CDUM22 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5300 -70 0 1 {name=l364 lab=vss}
C {lab_pin.sym} 5300 -10 0 1 {name=l365 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5450 -40 0 0 {name=CDUM23 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5450 -70 0 1 {name=l366 lab=vss}
C {lab_pin.sym} 5450 -10 0 1 {name=l367 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4700 130 0 0 {name=CDUM24 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4700 100 0 1 {name=l368 lab=vss}
C {lab_pin.sym} 4700 160 0 1 {name=l369 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4850 130 0 0 {name=CDUM25 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4850 100 0 1 {name=l370 lab=vss}
C {lab_pin.sym} 4850 160 0 1 {name=l371 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5000 130 0 0 {name=CDUM26 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 100 0 1 {name=l372 lab=vss}
C {lab_pin.sym} 5000 160 0 1 {name=l373 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5150 130 0 0 {name=CDUM27 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5150 100 0 1 {name=l374 lab=vss}
C {lab_pin.sym} 5150 160 0 1 {name=l375 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5300 130 0 0 {name=CDUM28 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5300 100 0 1 {name=l376 lab=vss}
C {lab_pin.sym} 5300 160 0 1 {name=l377 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5450 130 0 0 {name=CDUM29 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5450 100 0 1 {name=l378 lab=vss}
C {lab_pin.sym} 5450 160 0 1 {name=l379 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4700 300 0 0 {name=CDUM30 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4700 270 0 1 {name=l380 lab=vss}
C {lab_pin.sym} 4700 330 0 1 {name=l381 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4850 300 0 0 {name=CDUM31 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4850 270 0 1 {name=l382 lab=vss}
C {lab_pin.sym} 4850 330 0 1 {name=l383 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5000 300 0 0 {name=CDUM32 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 270 0 1 {name=l384 lab=vss}
C {lab_pin.sym} 5000 330 0 1 {name=l385 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5150 300 0 0 {name=CDUM33 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5150 270 0 1 {name=l386 lab=vss}
C {lab_pin.sym} 5150 330 0 1 {name=l387 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5300 300 0 0 {name=CDUM34 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5300 270 0 1 {name=l388 lab=vss}
C {lab_pin.sym} 5300 330 0 1 {name=l389 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5450 300 0 0 {name=CDUM35 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5450 270 0 1 {name=l390 lab=vss}
C {lab_pin.sym} 5450 330 0 1 {name=l391 lab=vss}
