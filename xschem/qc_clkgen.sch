v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=clk}
C {opin.sym} -600 40 0 0 {name=p2 lab=p1}
C {opin.sym} -600 80 0 0 {name=p3 lab=p1b}
C {opin.sym} -600 120 0 0 {name=p4 lab=p1d}
C {opin.sym} -600 160 0 0 {name=p5 lab=p1db}
C {opin.sym} -600 200 0 0 {name=p6 lab=p2}
C {opin.sym} -600 240 0 0 {name=p7 lab=p2b}
C {opin.sym} -600 280 0 0 {name=p8 lab=p2d}
C {opin.sym} -600 320 0 0 {name=p9 lab=p2db}
C {opin.sym} -600 360 0 0 {name=p10 lab=strobe}
C {iopin.sym} -600 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 440 0 0 {name=p12 lab=vss}
T {clock input} -40 -130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=I0n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ck0b}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {min size: 10 ns input edge, low crowbar} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=I0p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=ck0b}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=I1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=cki}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=ck0b}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {squares the edge} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=I1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=cki}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=ck0b}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=I2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=ckb}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=cki}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=I2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=ckb}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=cki}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {phase 1: enable waits for p2d delayed} -40 270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=N1na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=x1}
C {lab_pin.sym} 20 430 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l27 lab=p2x}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vss}
T {series PMOS 2x} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=N1nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 370 0 1 {name=l29 lab=x1}
C {lab_pin.sym} 320 430 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l31 lab=ckb}
C {lab_pin.sym} 320 400 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=N1pa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 620 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l34 lab=n1_m}
C {lab_pin.sym} 580 400 0 0 {name=l35 lab=p2x}
C {lab_pin.sym} 620 400 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=N1pb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 920 370 0 1 {name=l37 lab=n1_m}
C {lab_pin.sym} 920 430 0 1 {name=l38 lab=x1}
C {lab_pin.sym} 880 400 0 0 {name=l39 lab=ckb}
C {lab_pin.sym} 920 400 0 1 {name=l40 lab=vdd}
T {phase 1: drivers} -40 670 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=A1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 770 0 1 {name=l41 lab=y1}
C {lab_pin.sym} 20 830 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l43 lab=x1}
C {lab_pin.sym} 20 800 0 1 {name=l44 lab=vss}
T {predriver} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=A1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 320 770 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 320 830 0 1 {name=l46 lab=y1}
C {lab_pin.sym} 280 800 0 0 {name=l47 lab=x1}
C {lab_pin.sym} 320 800 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=D1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 770 0 1 {name=l49 lab=p1}
C {lab_pin.sym} 620 830 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=l51 lab=y1}
C {lab_pin.sym} 620 800 0 1 {name=l52 lab=vss}
T {150 fF under 5 ns at ss_cold} 540 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=D1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 770 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 920 830 0 1 {name=l54 lab=p1}
C {lab_pin.sym} 880 800 0 0 {name=l55 lab=y1}
C {lab_pin.sym} 920 800 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=C1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 770 0 1 {name=l57 lab=z1}
C {lab_pin.sym} 1220 830 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l59 lab=y1}
C {lab_pin.sym} 1220 800 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=C1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 770 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1520 830 0 1 {name=l62 lab=z1}
C {lab_pin.sym} 1480 800 0 0 {name=l63 lab=y1}
C {lab_pin.sym} 1520 800 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=B1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 770 0 1 {name=l65 lab=p1b}
C {lab_pin.sym} 1820 830 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1780 800 0 0 {name=l67 lab=z1}
C {lab_pin.sym} 1820 800 0 1 {name=l68 lab=vss}
T {150 fF under 5 ns at ss_cold} 1740 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=B1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 770 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2120 830 0 1 {name=l70 lab=p1b}
C {lab_pin.sym} 2080 800 0 0 {name=l71 lab=z1}
C {lab_pin.sym} 2120 800 0 1 {name=l72 lab=vdd}
T {phase 1: delayed copy} -40 1070 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=S1n l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1170 0 1 {name=l73 lab=u1}
C {lab_pin.sym} 20 1230 0 1 {name=l74 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l75 lab=p1}
C {lab_pin.sym} 20 1200 0 1 {name=l76 lab=vss}
T {long L: a few ns, flat over corners} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=S1p l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 320 1170 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 320 1230 0 1 {name=l78 lab=u1}
C {lab_pin.sym} 280 1200 0 0 {name=l79 lab=p1}
C {lab_pin.sym} 320 1200 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=V1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 1170 0 1 {name=l81 lab=v1}
C {lab_pin.sym} 620 1230 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l83 lab=u1}
C {lab_pin.sym} 620 1200 0 1 {name=l84 lab=vss}
T {squares the slow edge} 540 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=V1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 920 1170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 920 1230 0 1 {name=l86 lab=v1}
C {lab_pin.sym} 880 1200 0 0 {name=l87 lab=u1}
C {lab_pin.sym} 920 1200 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=W1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 1170 0 1 {name=l89 lab=w1}
C {lab_pin.sym} 1220 1230 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l91 lab=v1}
C {lab_pin.sym} 1220 1200 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=W1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 1170 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1520 1230 0 1 {name=l94 lab=w1}
C {lab_pin.sym} 1480 1200 0 0 {name=l95 lab=v1}
C {lab_pin.sym} 1520 1200 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=E1n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1820 1170 0 1 {name=l97 lab=p1d}
C {lab_pin.sym} 1820 1230 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1780 1200 0 0 {name=l99 lab=w1}
C {lab_pin.sym} 1820 1200 0 1 {name=l100 lab=vss}
T {100 fF of logic gates} 1740 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=E1p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2120 1170 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2120 1230 0 1 {name=l102 lab=p1d}
C {lab_pin.sym} 2080 1200 0 0 {name=l103 lab=w1}
C {lab_pin.sym} 2120 1200 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=F1n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2420 1170 0 1 {name=l105 lab=p1db}
C {lab_pin.sym} 2420 1230 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2380 1200 0 0 {name=l107 lab=v1}
C {lab_pin.sym} 2420 1200 0 1 {name=l108 lab=vss}
T {100 fF of logic gates} 2340 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=F1p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2720 1170 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2720 1230 0 1 {name=l110 lab=p1db}
C {lab_pin.sym} 2680 1200 0 0 {name=l111 lab=v1}
C {lab_pin.sym} 2720 1200 0 1 {name=l112 lab=vdd}
T {phase 1: non-overlap delay} -40 1470 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=G1an l=7.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1570 0 1 {name=l113 lab=g1a}
C {lab_pin.sym} 20 1630 0 1 {name=l114 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l115 lab=p1d}
C {lab_pin.sym} 20 1600 0 1 {name=l116 lab=vss}
T {long L: about 10 ns a stage} -60 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=G1ap l=3.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 320 1570 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 320 1630 0 1 {name=l118 lab=g1a}
C {lab_pin.sym} 280 1600 0 0 {name=l119 lab=p1d}
C {lab_pin.sym} 320 1600 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=G1bn l=7.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 1570 0 1 {name=l121 lab=g1b}
C {lab_pin.sym} 620 1630 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 580 1600 0 0 {name=l123 lab=g1a}
C {lab_pin.sym} 620 1600 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=G1bp l=3.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 920 1570 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 920 1630 0 1 {name=l126 lab=g1b}
C {lab_pin.sym} 880 1600 0 0 {name=l127 lab=g1a}
C {lab_pin.sym} 920 1600 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=G1cn l=7.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 1570 0 1 {name=l129 lab=g1c}
C {lab_pin.sym} 1220 1630 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l131 lab=g1b}
C {lab_pin.sym} 1220 1600 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=G1cp l=3.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 1570 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1520 1630 0 1 {name=l134 lab=g1c}
C {lab_pin.sym} 1480 1600 0 0 {name=l135 lab=g1b}
C {lab_pin.sym} 1520 1600 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=G1dn l=7.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1820 1570 0 1 {name=l137 lab=p1x}
C {lab_pin.sym} 1820 1630 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1780 1600 0 0 {name=l139 lab=g1c}
C {lab_pin.sym} 1820 1600 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=G1dp l=3.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2120 1570 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2120 1630 0 1 {name=l142 lab=p1x}
C {lab_pin.sym} 2080 1600 0 0 {name=l143 lab=g1c}
C {lab_pin.sym} 2120 1600 0 1 {name=l144 lab=vdd}
T {phase 2: enable waits for p1d delayed} -40 1870 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=N2na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1970 0 1 {name=l145 lab=x2}
C {lab_pin.sym} 20 2030 0 1 {name=l146 lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l147 lab=p1x}
C {lab_pin.sym} 20 2000 0 1 {name=l148 lab=vss}
T {series PMOS 2x} -60 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=N2nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 1970 0 1 {name=l149 lab=x2}
C {lab_pin.sym} 320 2030 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 280 2000 0 0 {name=l151 lab=ckd}
C {lab_pin.sym} 320 2000 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=N2pa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 620 1970 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 620 2030 0 1 {name=l154 lab=n2_m}
C {lab_pin.sym} 580 2000 0 0 {name=l155 lab=p1x}
C {lab_pin.sym} 620 2000 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=N2pb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 920 1970 0 1 {name=l157 lab=n2_m}
C {lab_pin.sym} 920 2030 0 1 {name=l158 lab=x2}
C {lab_pin.sym} 880 2000 0 0 {name=l159 lab=ckd}
C {lab_pin.sym} 920 2000 0 1 {name=l160 lab=vdd}
T {phase 2: drivers} -40 2270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=A2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 2370 0 1 {name=l161 lab=y2}
C {lab_pin.sym} 20 2430 0 1 {name=l162 lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l163 lab=x2}
C {lab_pin.sym} 20 2400 0 1 {name=l164 lab=vss}
T {predriver} -60 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=A2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 320 2370 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 320 2430 0 1 {name=l166 lab=y2}
C {lab_pin.sym} 280 2400 0 0 {name=l167 lab=x2}
C {lab_pin.sym} 320 2400 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=D2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 2370 0 1 {name=l169 lab=p2}
C {lab_pin.sym} 620 2430 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 580 2400 0 0 {name=l171 lab=y2}
C {lab_pin.sym} 620 2400 0 1 {name=l172 lab=vss}
T {150 fF under 5 ns at ss_cold} 540 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2400 0 0 {name=D2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 2370 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 920 2430 0 1 {name=l174 lab=p2}
C {lab_pin.sym} 880 2400 0 0 {name=l175 lab=y2}
C {lab_pin.sym} 920 2400 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=C2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 2370 0 1 {name=l177 lab=z2}
C {lab_pin.sym} 1220 2430 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1180 2400 0 0 {name=l179 lab=y2}
C {lab_pin.sym} 1220 2400 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=C2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 2370 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1520 2430 0 1 {name=l182 lab=z2}
C {lab_pin.sym} 1480 2400 0 0 {name=l183 lab=y2}
C {lab_pin.sym} 1520 2400 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=B2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 2370 0 1 {name=l185 lab=p2b}
C {lab_pin.sym} 1820 2430 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1780 2400 0 0 {name=l187 lab=z2}
C {lab_pin.sym} 1820 2400 0 1 {name=l188 lab=vss}
T {150 fF under 5 ns at ss_cold} 1740 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=B2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 2370 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2120 2430 0 1 {name=l190 lab=p2b}
C {lab_pin.sym} 2080 2400 0 0 {name=l191 lab=z2}
C {lab_pin.sym} 2120 2400 0 1 {name=l192 lab=vdd}
T {phase 2: delayed copy} -40 2670 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=S2n l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 2770 0 1 {name=l193 lab=u2}
C {lab_pin.sym} 20 2830 0 1 {name=l194 lab=vss}
C {lab_pin.sym} -20 2800 0 0 {name=l195 lab=p2}
C {lab_pin.sym} 20 2800 0 1 {name=l196 lab=vss}
T {long L: a few ns, flat over corners} -60 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2800 0 0 {name=S2p l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 320 2770 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 320 2830 0 1 {name=l198 lab=u2}
C {lab_pin.sym} 280 2800 0 0 {name=l199 lab=p2}
C {lab_pin.sym} 320 2800 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2800 0 0 {name=V2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 2770 0 1 {name=l201 lab=v2}
C {lab_pin.sym} 620 2830 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 580 2800 0 0 {name=l203 lab=u2}
C {lab_pin.sym} 620 2800 0 1 {name=l204 lab=vss}
T {squares the slow edge} 540 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2800 0 0 {name=V2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 920 2770 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 920 2830 0 1 {name=l206 lab=v2}
C {lab_pin.sym} 880 2800 0 0 {name=l207 lab=u2}
C {lab_pin.sym} 920 2800 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=W2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 2770 0 1 {name=l209 lab=w2}
C {lab_pin.sym} 1220 2830 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1180 2800 0 0 {name=l211 lab=v2}
C {lab_pin.sym} 1220 2800 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2800 0 0 {name=W2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 2770 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1520 2830 0 1 {name=l214 lab=w2}
C {lab_pin.sym} 1480 2800 0 0 {name=l215 lab=v2}
C {lab_pin.sym} 1520 2800 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2800 0 0 {name=E2n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1820 2770 0 1 {name=l217 lab=p2d}
C {lab_pin.sym} 1820 2830 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1780 2800 0 0 {name=l219 lab=w2}
C {lab_pin.sym} 1820 2800 0 1 {name=l220 lab=vss}
T {100 fF of logic gates} 1740 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2800 0 0 {name=E2p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2120 2770 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 2120 2830 0 1 {name=l222 lab=p2d}
C {lab_pin.sym} 2080 2800 0 0 {name=l223 lab=w2}
C {lab_pin.sym} 2120 2800 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2800 0 0 {name=F2n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2420 2770 0 1 {name=l225 lab=p2db}
C {lab_pin.sym} 2420 2830 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 2380 2800 0 0 {name=l227 lab=v2}
C {lab_pin.sym} 2420 2800 0 1 {name=l228 lab=vss}
T {100 fF of logic gates} 2340 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2800 0 0 {name=F2p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2720 2770 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 2720 2830 0 1 {name=l230 lab=p2db}
C {lab_pin.sym} 2680 2800 0 0 {name=l231 lab=v2}
C {lab_pin.sym} 2720 2800 0 1 {name=l232 lab=vdd}
T {phase 2: non-overlap delay} -40 3070 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=G2an l=7.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 3170 0 1 {name=l233 lab=g2a}
C {lab_pin.sym} 20 3230 0 1 {name=l234 lab=vss}
C {lab_pin.sym} -20 3200 0 0 {name=l235 lab=p2d}
C {lab_pin.sym} 20 3200 0 1 {name=l236 lab=vss}
T {long L: about 10 ns a stage} -60 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3200 0 0 {name=G2ap l=3.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 320 3170 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 320 3230 0 1 {name=l238 lab=g2a}
C {lab_pin.sym} 280 3200 0 0 {name=l239 lab=p2d}
C {lab_pin.sym} 320 3200 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3200 0 0 {name=G2bn l=7.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 3170 0 1 {name=l241 lab=g2b}
C {lab_pin.sym} 620 3230 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 580 3200 0 0 {name=l243 lab=g2a}
C {lab_pin.sym} 620 3200 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3200 0 0 {name=G2bp l=3.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 920 3170 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 920 3230 0 1 {name=l246 lab=g2b}
C {lab_pin.sym} 880 3200 0 0 {name=l247 lab=g2a}
C {lab_pin.sym} 920 3200 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=G2cn l=7.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 3170 0 1 {name=l249 lab=g2c}
C {lab_pin.sym} 1220 3230 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 1180 3200 0 0 {name=l251 lab=g2b}
C {lab_pin.sym} 1220 3200 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3200 0 0 {name=G2cp l=3.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 3170 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 1520 3230 0 1 {name=l254 lab=g2c}
C {lab_pin.sym} 1480 3200 0 0 {name=l255 lab=g2b}
C {lab_pin.sym} 1520 3200 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3200 0 0 {name=G2dn l=7.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1820 3170 0 1 {name=l257 lab=p2x}
C {lab_pin.sym} 1820 3230 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 1780 3200 0 0 {name=l259 lab=g2c}
C {lab_pin.sym} 1820 3200 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3200 0 0 {name=G2dp l=3.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2120 3170 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 2120 3230 0 1 {name=l262 lab=p2x}
C {lab_pin.sym} 2080 3200 0 0 {name=l263 lab=g2c}
C {lab_pin.sym} 2120 3200 0 1 {name=l264 lab=vdd}
T {strobe: CLK's rise through one delay stage; p2 falls two stages later} -40 3470 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=SAn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 3570 0 1 {name=l281 lab=sy}
C {lab_pin.sym} 1220 3630 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 1180 3600 0 0 {name=l283 lab=kd1}
C {lab_pin.sym} 1220 3600 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3600 0 0 {name=SAp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 3570 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 1520 3630 0 1 {name=l286 lab=sy}
C {lab_pin.sym} 1480 3600 0 0 {name=l287 lab=kd1}
C {lab_pin.sym} 1520 3600 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3600 0 0 {name=SBn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1820 3570 0 1 {name=l289 lab=strobe}
C {lab_pin.sym} 1820 3630 0 1 {name=l290 lab=vss}
C {lab_pin.sym} 1780 3600 0 0 {name=l291 lab=sy}
C {lab_pin.sym} 1820 3600 0 1 {name=l292 lab=vss}
T {30 fF of comparator gates} 1740 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3600 0 0 {name=SBp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2120 3570 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 2120 3630 0 1 {name=l294 lab=strobe}
C {lab_pin.sym} 2080 3600 0 0 {name=l295 lab=sy}
C {lab_pin.sym} 2120 3600 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=Kan l=7.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 3570 0 1 {name=l300 lab=kd1}
C {lab_pin.sym} 20 3630 0 1 {name=l301 lab=vss}
C {lab_pin.sym} -20 3600 0 0 {name=l302 lab=ckb}
C {lab_pin.sym} 20 3600 0 1 {name=l303 lab=vss}
T {long L: about 10 ns a stage, the comparator's window} -60 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3600 0 0 {name=Kap l=3.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 320 3570 0 1 {name=l304 lab=vdd}
C {lab_pin.sym} 320 3630 0 1 {name=l305 lab=kd1}
C {lab_pin.sym} 280 3600 0 0 {name=l306 lab=ckb}
C {lab_pin.sym} 320 3600 0 1 {name=l307 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=Kbn l=7.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 3570 0 1 {name=l308 lab=kd2}
C {lab_pin.sym} 620 3630 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 580 3600 0 0 {name=l310 lab=kd1}
C {lab_pin.sym} 620 3600 0 1 {name=l311 lab=vss}
T {two more stages: p2 falls after the decision} 540 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3600 0 0 {name=Kbp l=3.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 920 3570 0 1 {name=l312 lab=vdd}
C {lab_pin.sym} 920 3630 0 1 {name=l313 lab=kd2}
C {lab_pin.sym} 880 3600 0 0 {name=l314 lab=kd1}
C {lab_pin.sym} 920 3600 0 1 {name=l315 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=Kcn l=7.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 3770 0 1 {name=l316 lab=ckd}
C {lab_pin.sym} 20 3830 0 1 {name=l317 lab=vss}
C {lab_pin.sym} -20 3800 0 0 {name=l318 lab=kd2}
C {lab_pin.sym} 20 3800 0 1 {name=l319 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3800 0 0 {name=Kcp l=3.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 320 3770 0 1 {name=l320 lab=vdd}
C {lab_pin.sym} 320 3830 0 1 {name=l321 lab=ckd}
C {lab_pin.sym} 280 3800 0 0 {name=l322 lab=kd2}
C {lab_pin.sym} 320 3800 0 1 {name=l323 lab=vdd}
