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
C {sg13g2_pr/cap_cmim.sym} 1800 -350 0 0 {name=CINT1 model=cap_cmim w=44.66e-6 l=44.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -380 0 1 {name=l81 lab=vg}
C {lab_pin.sym} 1800 -320 0 1 {name=l82 lab=c1}
T {3.0 pF: 1.32 V x 0.41 pC a cycle stays within +-0.2 V\nTop plate on vg, bottom plate on the driven side} 1740 -305 0 0 0.25 0.25 {}
T {CREF, 200 FF} 2200 -700 0 0 0.4 0.4 {}
T {Four 50 fF units (5.72 um) on one plate, ringed by two dummies in the layout.\nThe plate takes bs in p1d and bsb in p2d, so it steps by -vdd (2 bs - 1).} 2200 -660 0 0 0.25 0.25 {}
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
C {sg13g2_pr/cap_cmim.sym} 2200 -380 0 0 {name=CDUM0 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -410 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2200 -350 0 1 {name=l92 lab=vss}
T {dummies} 2140 -335 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2350 -380 0 0 {name=CDUM1 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2350 -410 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2350 -350 0 1 {name=l94 lab=vss}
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
