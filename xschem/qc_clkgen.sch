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
T {CLOCK INPUT AND STROBE} -40 -130 0 0 0.4 0.4 {}
T {The strobe follows CLK about 10 ns late on both edges, so that neither its decision nor its precharge coincides with CLK's own edge or with p1's fall.} -40 -95 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=I0n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ck0b}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {min size: the pin's 10 ns edge} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=I0p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=ck0b}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=I1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=ck}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=ck0b}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {enables phase 1} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=I1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=ck}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=ck0b}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Tn l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=rs}
C {lab_pin.sym} 20 430 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l19 lab=ck0b}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {long L: the strobe's delay after CLK falls} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=Tp l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 320 370 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l22 lab=rs}
C {lab_pin.sym} 280 400 0 0 {name=l23 lab=ck0b}
C {lab_pin.sym} 320 400 0 1 {name=l24 lab=vdd}
T {long L: the strobe's delay after CLK rises} 240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CT model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 600 430 0 1 {name=l26 lab=rs}
T {100 fF: holds rs against the long devices' channel charge} 540 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=SAn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 920 370 0 1 {name=l27 lab=stb}
C {lab_pin.sym} 920 430 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l29 lab=rs}
C {lab_pin.sym} 920 400 0 1 {name=l30 lab=vss}
T {squares the ramp} 840 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=SAp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 370 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l32 lab=stb}
C {lab_pin.sym} 1180 400 0 0 {name=l33 lab=rs}
C {lab_pin.sym} 1220 400 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=SBn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 370 0 1 {name=l35 lab=strobe}
C {lab_pin.sym} 1520 430 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1480 400 0 0 {name=l37 lab=stb}
C {lab_pin.sym} 1520 400 0 1 {name=l38 lab=vss}
T {30 fF of comparator gates} 1440 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=SBp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1820 370 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1820 430 0 1 {name=l40 lab=strobe}
C {lab_pin.sym} 1780 400 0 0 {name=l41 lab=stb}
C {lab_pin.sym} 1820 400 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=CQS model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2100 430 0 1 {name=l44 lab=stb}
T {20 fF: see the note on squared nodes} 2040 445 0 0 0.2 0.2 {}
T {LEAD: P2 FALLS ABOUT 20 NS AFTER THE STROBE} -40 670 0 0 0.4 0.4 {}
T {One current-limited stage charges a MIM capacitor and one inverter squares it; the ramp node is held by 120 fF, so coupling moves it by millivolts.} -40 705 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Kn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 770 0 1 {name=l45 lab=rl}
C {lab_pin.sym} 20 830 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l47 lab=stb}
C {lab_pin.sym} 20 800 0 1 {name=l48 lab=vss}
T {resets rl at once when the strobe falls} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=Kp l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 320 770 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 320 830 0 1 {name=l50 lab=rl}
C {lab_pin.sym} 280 800 0 0 {name=l51 lab=stb}
C {lab_pin.sym} 320 800 0 1 {name=l52 lab=vdd}
T {long L: the lead's current, about 3 uA} 240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CK model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 600 830 0 1 {name=l54 lab=rl}
T {120 fF: sets the lead with Kp} 540 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=KSn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 920 770 0 1 {name=l55 lab=ckdn}
C {lab_pin.sym} 920 830 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l57 lab=rl}
C {lab_pin.sym} 920 800 0 1 {name=l58 lab=vss}
T {squares the ramp} 840 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=KSp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 770 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 830 0 1 {name=l60 lab=ckdn}
C {lab_pin.sym} 1180 800 0 0 {name=l61 lab=rl}
C {lab_pin.sym} 1220 800 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=CQK model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1500 830 0 1 {name=l64 lab=ckdn}
T {20 fF: see the note on squared nodes} 1440 845 0 0 0.2 0.2 {}
T {PHASE 1: ENABLE, DRIVERS, DELAYED COPY AND NON-OVERLAP} -40 1070 0 0 0.4 0.4 {}
T {p1 = ck AND p2xn; p2xn rises only after p2d has been low for the non-overlap gap.} -40 1105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=N1nt l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=x1n}
C {lab_pin.sym} 20 1230 0 1 {name=l66 lab=n1_m}
C {lab_pin.sym} -20 1200 0 0 {name=l67 lab=p2xn}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=vss}
T {gap input next to the output: the stack node is never left floating at a rail} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=N1nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 1170 0 1 {name=l69 lab=n1_m}
C {lab_pin.sym} 320 1230 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l71 lab=ck}
C {lab_pin.sym} 320 1200 0 1 {name=l72 lab=vss}
T {phase 1 starts on CLK's rise, ends on its fall} 240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=N1pt l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 1170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 620 1230 0 1 {name=l74 lab=x1n}
C {lab_pin.sym} 580 1200 0 0 {name=l75 lab=p2xn}
C {lab_pin.sym} 620 1200 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=N1pb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 1170 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 920 1230 0 1 {name=l78 lab=x1n}
C {lab_pin.sym} 880 1200 0 0 {name=l79 lab=ck}
C {lab_pin.sym} 920 1200 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=D1n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 1570 0 1 {name=l81 lab=p1}
C {lab_pin.sym} 20 1630 0 1 {name=l82 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l83 lab=x1n}
C {lab_pin.sym} 20 1600 0 1 {name=l84 lab=vss}
T {150 fF of switch gates and wire} -60 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=D1p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 320 1570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 320 1630 0 1 {name=l86 lab=p1}
C {lab_pin.sym} 280 1600 0 0 {name=l87 lab=x1n}
C {lab_pin.sym} 320 1600 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=C1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 1570 0 1 {name=l89 lab=z1}
C {lab_pin.sym} 620 1630 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 580 1600 0 0 {name=l91 lab=x1n}
C {lab_pin.sym} 620 1600 0 1 {name=l92 lab=vss}
T {min size: slow input edge, small bump on z} 540 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=C1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 1570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 920 1630 0 1 {name=l94 lab=z1}
C {lab_pin.sym} 880 1600 0 0 {name=l95 lab=x1n}
C {lab_pin.sym} 920 1600 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=B1n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1220 1570 0 1 {name=l97 lab=p1b}
C {lab_pin.sym} 1220 1630 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l99 lab=z1}
C {lab_pin.sym} 1220 1600 0 1 {name=l100 lab=vss}
T {as D: p and pb cross together} 1140 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=B1p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1520 1570 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1520 1630 0 1 {name=l102 lab=p1b}
C {lab_pin.sym} 1480 1600 0 0 {name=l103 lab=z1}
C {lab_pin.sym} 1520 1600 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=S1n l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1970 0 1 {name=l105 lab=u1}
C {lab_pin.sym} 20 2030 0 1 {name=l106 lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l107 lab=p1}
C {lab_pin.sym} 20 2000 0 1 {name=l108 lab=vss}
T {L 1u into 25 fF: pd 1.7 to 5 ns after p, both edges} -60 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=S1p l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 1970 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 320 2030 0 1 {name=l110 lab=u1}
C {lab_pin.sym} 280 2000 0 0 {name=l111 lab=p1}
C {lab_pin.sym} 320 2000 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=CS1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 600 2030 0 1 {name=l114 lab=u1}
T {25 fF} 540 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=E1n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 920 1970 0 1 {name=l115 lab=p1d}
C {lab_pin.sym} 920 2030 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 880 2000 0 0 {name=l117 lab=u1}
C {lab_pin.sym} 920 2000 0 1 {name=l118 lab=vss}
T {squares u, 100 fF of gates} 840 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=E1p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1220 1970 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1220 2030 0 1 {name=l120 lab=p1d}
C {lab_pin.sym} 1180 2000 0 0 {name=l121 lab=u1}
C {lab_pin.sym} 1220 2000 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=F1n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1520 1970 0 1 {name=l123 lab=p1db}
C {lab_pin.sym} 1520 2030 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1480 2000 0 0 {name=l125 lab=p1d}
C {lab_pin.sym} 1520 2000 0 1 {name=l126 lab=vss}
T {100 fF of gates} 1440 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=F1p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1820 1970 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1820 2030 0 1 {name=l128 lab=p1db}
C {lab_pin.sym} 1780 2000 0 0 {name=l129 lab=p1d}
C {lab_pin.sym} 1820 2000 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=G1n l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 2370 0 1 {name=l131 lab=g1}
C {lab_pin.sym} 20 2430 0 1 {name=l132 lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l133 lab=p1db}
C {lab_pin.sym} 20 2400 0 1 {name=l134 lab=vss}
T {long L: discharges CG, the gap (25 to 84 ns over corners and crossings)} -60 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=G1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 2370 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 320 2430 0 1 {name=l136 lab=g1}
C {lab_pin.sym} 280 2400 0 0 {name=l137 lab=p1db}
C {lab_pin.sym} 320 2400 0 1 {name=l138 lab=vdd}
T {recharges at once: the other phase is disabled without delay} 240 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2400 0 0 {name=CG1 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2370 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 600 2430 0 1 {name=l140 lab=g1}
T {180 fF} 540 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=H1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 2370 0 1 {name=l141 lab=p1xn}
C {lab_pin.sym} 920 2430 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 880 2400 0 0 {name=l143 lab=g1}
C {lab_pin.sym} 920 2400 0 1 {name=l144 lab=vss}
T {squares the ramp} 840 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=H1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1220 2370 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1220 2430 0 1 {name=l146 lab=p1xn}
C {lab_pin.sym} 1180 2400 0 0 {name=l147 lab=g1}
C {lab_pin.sym} 1220 2400 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1500 2400 0 0 {name=CQ1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1500 2430 0 1 {name=l150 lab=p1xn}
T {100 fF: see the note on squared nodes} 1440 2445 0 0 0.2 0.2 {}
T {PHASE 2: ENABLE, DRIVERS, DELAYED COPY AND NON-OVERLAP} -40 2870 0 0 0.4 0.4 {}
T {p2 = ckdn AND p1xn; p1xn rises only after p1d has been low for the non-overlap gap.} -40 2905 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=N2nt l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 2970 0 1 {name=l151 lab=x2n}
C {lab_pin.sym} 20 3030 0 1 {name=l152 lab=n2_m}
C {lab_pin.sym} -20 3000 0 0 {name=l153 lab=p1xn}
C {lab_pin.sym} 20 3000 0 1 {name=l154 lab=vss}
T {gap input next to the output: the stack node is never left floating at a rail} -60 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=N2nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 2970 0 1 {name=l155 lab=n2_m}
C {lab_pin.sym} 320 3030 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 280 3000 0 0 {name=l157 lab=ckdn}
C {lab_pin.sym} 320 3000 0 1 {name=l158 lab=vss}
T {ends at the lead after the strobe} 240 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3000 0 0 {name=N2pt l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 2970 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 620 3030 0 1 {name=l160 lab=x2n}
C {lab_pin.sym} 580 3000 0 0 {name=l161 lab=p1xn}
C {lab_pin.sym} 620 3000 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3000 0 0 {name=N2pb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 2970 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 920 3030 0 1 {name=l164 lab=x2n}
C {lab_pin.sym} 880 3000 0 0 {name=l165 lab=ckdn}
C {lab_pin.sym} 920 3000 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=D2n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 3370 0 1 {name=l167 lab=p2}
C {lab_pin.sym} 20 3430 0 1 {name=l168 lab=vss}
C {lab_pin.sym} -20 3400 0 0 {name=l169 lab=x2n}
C {lab_pin.sym} 20 3400 0 1 {name=l170 lab=vss}
T {150 fF of switch gates and wire} -60 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3400 0 0 {name=D2p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 320 3370 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 320 3430 0 1 {name=l172 lab=p2}
C {lab_pin.sym} 280 3400 0 0 {name=l173 lab=x2n}
C {lab_pin.sym} 320 3400 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3400 0 0 {name=C2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 3370 0 1 {name=l175 lab=z2}
C {lab_pin.sym} 620 3430 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 580 3400 0 0 {name=l177 lab=x2n}
C {lab_pin.sym} 620 3400 0 1 {name=l178 lab=vss}
T {min size: slow input edge, small bump on z} 540 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3400 0 0 {name=C2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 3370 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 920 3430 0 1 {name=l180 lab=z2}
C {lab_pin.sym} 880 3400 0 0 {name=l181 lab=x2n}
C {lab_pin.sym} 920 3400 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3400 0 0 {name=B2n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1220 3370 0 1 {name=l183 lab=p2b}
C {lab_pin.sym} 1220 3430 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1180 3400 0 0 {name=l185 lab=z2}
C {lab_pin.sym} 1220 3400 0 1 {name=l186 lab=vss}
T {as D: p and pb cross together} 1140 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3400 0 0 {name=B2p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1520 3370 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1520 3430 0 1 {name=l188 lab=p2b}
C {lab_pin.sym} 1480 3400 0 0 {name=l189 lab=z2}
C {lab_pin.sym} 1520 3400 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=S2n l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 3770 0 1 {name=l191 lab=u2}
C {lab_pin.sym} 20 3830 0 1 {name=l192 lab=vss}
C {lab_pin.sym} -20 3800 0 0 {name=l193 lab=p2}
C {lab_pin.sym} 20 3800 0 1 {name=l194 lab=vss}
T {L 1u into 25 fF: pd 1.7 to 5 ns after p, both edges} -60 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3800 0 0 {name=S2p l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 3770 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 320 3830 0 1 {name=l196 lab=u2}
C {lab_pin.sym} 280 3800 0 0 {name=l197 lab=p2}
C {lab_pin.sym} 320 3800 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 3800 0 0 {name=CS2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 3770 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 600 3830 0 1 {name=l200 lab=u2}
T {25 fF} 540 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3800 0 0 {name=E2n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 920 3770 0 1 {name=l201 lab=p2d}
C {lab_pin.sym} 920 3830 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 880 3800 0 0 {name=l203 lab=u2}
C {lab_pin.sym} 920 3800 0 1 {name=l204 lab=vss}
T {squares u, 100 fF of gates} 840 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3800 0 0 {name=E2p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1220 3770 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1220 3830 0 1 {name=l206 lab=p2d}
C {lab_pin.sym} 1180 3800 0 0 {name=l207 lab=u2}
C {lab_pin.sym} 1220 3800 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3800 0 0 {name=F2n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1520 3770 0 1 {name=l209 lab=p2db}
C {lab_pin.sym} 1520 3830 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1480 3800 0 0 {name=l211 lab=p2d}
C {lab_pin.sym} 1520 3800 0 1 {name=l212 lab=vss}
T {100 fF of gates} 1440 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3800 0 0 {name=F2p l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1820 3770 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1820 3830 0 1 {name=l214 lab=p2db}
C {lab_pin.sym} 1780 3800 0 0 {name=l215 lab=p2d}
C {lab_pin.sym} 1820 3800 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=G2n l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 4170 0 1 {name=l217 lab=g2}
C {lab_pin.sym} 20 4230 0 1 {name=l218 lab=vss}
C {lab_pin.sym} -20 4200 0 0 {name=l219 lab=p2db}
C {lab_pin.sym} 20 4200 0 1 {name=l220 lab=vss}
T {long L: discharges CG, the gap (25 to 84 ns over corners and crossings)} -60 4245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4200 0 0 {name=G2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 4170 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 320 4230 0 1 {name=l222 lab=g2}
C {lab_pin.sym} 280 4200 0 0 {name=l223 lab=p2db}
C {lab_pin.sym} 320 4200 0 1 {name=l224 lab=vdd}
T {recharges at once: the other phase is disabled without delay} 240 4245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 4200 0 0 {name=CG2 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 4170 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 600 4230 0 1 {name=l226 lab=g2}
T {180 fF} 540 4245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4200 0 0 {name=H2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 4170 0 1 {name=l227 lab=p2xn}
C {lab_pin.sym} 920 4230 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 880 4200 0 0 {name=l229 lab=g2}
C {lab_pin.sym} 920 4200 0 1 {name=l230 lab=vss}
T {squares the ramp} 840 4245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4200 0 0 {name=H2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1220 4170 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1220 4230 0 1 {name=l232 lab=p2xn}
C {lab_pin.sym} 1180 4200 0 0 {name=l233 lab=g2}
C {lab_pin.sym} 1220 4200 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1500 4200 0 0 {name=CQ2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 4170 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1500 4230 0 1 {name=l236 lab=p2xn}
T {100 fF: see the note on squared nodes} 1440 4245 0 0 0.2 0.2 {}
T {NOTES ON THE CAPACITORS} -40 4470 0 0 0.4 0.4 {}
T {Every MIM has its top plate on VSS and its bottom plate on the node. The kit's model puts 55 mOhm in series with the top\nplate, and a node driven by a few uA and wired to that plate keeps no capacitance of its own: macro runs at ss_cold\nthen stopped with \"timestep too small\"; turned round, they went through.} -40 4520 0 0 0.25 0.25 {}
T {Each node where a slow ramp is squared (stb, ckdn, p1xn, p2xn) carries 20 fF or more, 24 fC at VDD, more than ngspice's\ncharge tolerance (chgtol, 10 fC). With only its few fF of gates the step control did not watch it, took its whole\nedge, and the strobe or p2 after it, in one step, and Newton failed (macro runs at ss_cold, simulation only).\np1xn and p2xn carry 100 fF. With 20 fF a macro run at ss_cold still stopped at p2's rise: the last accepted step\nmoved p1xn 0.13 V, 3 fC, with the enable NAND and the phase-2 burst just behind. At 100 fF such a step is 13 fC,\nand the same run went through. Positive feedback that snapped g1 through the threshold made it stop sooner.} -40 4640 0 0 0.25 0.25 {}
