v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -140 0 0 0.4 0.4 {}
C {ipin.sym} -600 -80 0 0 {name=p1 lab=out2}
C {ipin.sym} -600 -40 0 0 {name=p2 lab=ref2}
C {ipin.sym} -600 0 0 0 {name=p3 lab=strobe}
C {ipin.sym} -600 200 0 0 {name=p8 lab=p2}
C {ipin.sym} -600 240 0 0 {name=p9 lab=p2d}
C {opin.sym} -600 40 0 0 {name=p4 lab=bs}
C {opin.sym} -600 80 0 0 {name=p5 lab=bsb}
C {iopin.sym} -560 120 0 0 {name=p6 lab=vdd}
C {iopin.sym} -560 160 0 0 {name=p7 lab=vss}
T {STRONGARM: PRECHARGED HIGH WHILE STROBE IS LOW, NO STATIC PATH} -100 -130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=strobe}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {wide: drops a few mV, so the pair keeps its
headroom with inputs at 0.4 V at ss_cold} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M1 l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=da}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=out2}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {L 0.25u for matching, W for gm in weak
inversion at ss_cold; small Cgd keeps kickback low} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M2 l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=db}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=ref2}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {matches M1} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MK1 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=strobe}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=strobe}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=out2}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {two thirds of M1: its channel empties as the tail
fills M1, so the kickback on out2 cancels. Sized with
OTA2 holding out2 through Cint2 (cmp_decide): threshold
-0.3 / -2.4 / +1.7 mV at tt / ss_cold / ff_hot, against
+5.5 / +0.3 / +7.7 mV at half of M1} 1200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MK2 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=strobe}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=strobe}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=ref2}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {matches MK1} 1620 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=outa}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=da}
C {lab_pin.sym} 2080 0 0 0 {name=l23 lab=outb}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
T {regeneration: small C on outa/outb} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=outb}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=db}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=outa}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {matches M3} -60 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 440 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 440 330 0 1 {name=l30 lab=outa}
C {lab_pin.sym} 400 300 0 0 {name=l31 lab=outb}
C {lab_pin.sym} 440 300 0 1 {name=l32 lab=vdd}
T {pulls the winning side back to vdd} 360 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 300 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 860 330 0 1 {name=l34 lab=outb}
C {lab_pin.sym} 820 300 0 0 {name=l35 lab=outa}
C {lab_pin.sym} 860 300 0 1 {name=l36 lab=vdd}
T {matches M5} 780 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 300 0 0 {name=MRA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1280 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1280 330 0 1 {name=l38 lab=outa}
C {lab_pin.sym} 1240 300 0 0 {name=l39 lab=strobe}
C {lab_pin.sym} 1280 300 0 1 {name=l40 lab=vdd}
T {precharge: 2.5 us to do it, minimum} 1200 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 300 0 0 {name=MRB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1700 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1700 330 0 1 {name=l42 lab=outb}
C {lab_pin.sym} 1660 300 0 0 {name=l43 lab=strobe}
C {lab_pin.sym} 1700 300 0 1 {name=l44 lab=vdd}
T {precharge} 1620 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MRC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2120 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2120 330 0 1 {name=l46 lab=da}
C {lab_pin.sym} 2080 300 0 0 {name=l47 lab=strobe}
C {lab_pin.sym} 2120 300 0 1 {name=l48 lab=vdd}
T {clears the memory of the last decision} 2040 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MRD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=db}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=strobe}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {clears the memory of the last decision} -60 645 0 0 0.2 0.2 {}
T {BUFFERS: LOADS ON OUTA AND OUTB THAT DO NOT DEPEND ON THE LATCH STATE} -100 570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MIAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 670 0 1 {name=l53 lab=pa}
C {lab_pin.sym} 20 730 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l55 lab=outa}
C {lab_pin.sym} 20 700 0 1 {name=l56 lab=vss}
T {low threshold: ignores the common-mode
dip of outa and outb before they part} -60 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 700 0 0 {name=MIAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 440 670 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 440 730 0 1 {name=l58 lab=pa}
C {lab_pin.sym} 400 700 0 0 {name=l59 lab=outa}
C {lab_pin.sym} 440 700 0 1 {name=l60 lab=vdd}
T {weak P for the low threshold} 360 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 700 0 0 {name=MIBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 670 0 1 {name=l61 lab=pb}
C {lab_pin.sym} 860 730 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l63 lab=outb}
C {lab_pin.sym} 860 700 0 1 {name=l64 lab=vss}
T {matches MIAN} 780 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 700 0 0 {name=MIBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1280 670 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1280 730 0 1 {name=l66 lab=pb}
C {lab_pin.sym} 1240 700 0 0 {name=l67 lab=outb}
C {lab_pin.sym} 1280 700 0 1 {name=l68 lab=vdd}
T {matches MIAP} 1200 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 700 0 0 {name=MJAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1700 670 0 1 {name=l69 lab=qa}
C {lab_pin.sym} 1700 730 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1660 700 0 0 {name=l71 lab=pa}
C {lab_pin.sym} 1700 700 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 700 0 0 {name=MJAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2120 670 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2120 730 0 1 {name=l74 lab=qa}
C {lab_pin.sym} 2080 700 0 0 {name=l75 lab=pa}
C {lab_pin.sym} 2120 700 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MJBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 970 0 1 {name=l77 lab=qb}
C {lab_pin.sym} 20 1030 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l79 lab=pb}
C {lab_pin.sym} 20 1000 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1000 0 0 {name=MJBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 440 970 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 440 1030 0 1 {name=l82 lab=qb}
C {lab_pin.sym} 400 1000 0 0 {name=l83 lab=pb}
C {lab_pin.sym} 440 1000 0 1 {name=l84 lab=vdd}
T {SR LATCH: TWO NAND, ACTIVE-LOW SET AND RESET} -100 1270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1370 0 1 {name=l85 lab=na}
C {lab_pin.sym} 20 1430 0 1 {name=l86 lab=xa}
C {lab_pin.sym} -20 1400 0 0 {name=l87 lab=qa}
C {lab_pin.sym} 20 1400 0 1 {name=l88 lab=vss}
T {qa low sets na} -60 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1400 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 440 1370 0 1 {name=l89 lab=xa}
C {lab_pin.sym} 440 1430 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 400 1400 0 0 {name=l91 lab=nb}
C {lab_pin.sym} 440 1400 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1400 0 0 {name=MPA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 1370 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 860 1430 0 1 {name=l94 lab=na}
C {lab_pin.sym} 820 1400 0 0 {name=l95 lab=qa}
C {lab_pin.sym} 860 1400 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1400 0 0 {name=MPA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 1370 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1280 1430 0 1 {name=l98 lab=na}
C {lab_pin.sym} 1240 1400 0 0 {name=l99 lab=nb}
C {lab_pin.sym} 1280 1400 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1400 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 1370 0 1 {name=l101 lab=nb}
C {lab_pin.sym} 1700 1430 0 1 {name=l102 lab=xb}
C {lab_pin.sym} 1660 1400 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 1700 1400 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 1370 0 1 {name=l105 lab=xb}
C {lab_pin.sym} 2120 1430 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2080 1400 0 0 {name=l107 lab=na}
C {lab_pin.sym} 2120 1400 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MPB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1670 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 20 1730 0 1 {name=l110 lab=nb}
C {lab_pin.sym} -20 1700 0 0 {name=l111 lab=qb}
C {lab_pin.sym} 20 1700 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1700 0 0 {name=MPB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 440 1670 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 440 1730 0 1 {name=l114 lab=nb}
C {lab_pin.sym} 400 1700 0 0 {name=l115 lab=na}
C {lab_pin.sym} 440 1700 0 1 {name=l116 lab=vdd}
T {OUTPUT INVERTERS: A FEW TG GATES, 40-100 FF} -100 1970 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MBSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 2070 0 1 {name=l117 lab=bs}
C {lab_pin.sym} 20 2130 0 1 {name=l118 lab=vss}
C {lab_pin.sym} -20 2100 0 0 {name=l119 lab=lq}
C {lab_pin.sym} 20 2100 0 1 {name=l120 lab=vss}
T {edge about 1 ns into 40 fF at ss_cold} -60 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2100 0 0 {name=MBSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 440 2070 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 440 2130 0 1 {name=l122 lab=bs}
C {lab_pin.sym} 400 2100 0 0 {name=l123 lab=lq}
C {lab_pin.sym} 440 2100 0 1 {name=l124 lab=vdd}
T {2x N for equal edges} 360 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2100 0 0 {name=MBBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 2070 0 1 {name=l125 lab=bsb}
C {lab_pin.sym} 860 2130 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 820 2100 0 0 {name=l127 lab=lqb}
C {lab_pin.sym} 860 2100 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2100 0 0 {name=MBBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 2070 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1280 2130 0 1 {name=l130 lab=bsb}
C {lab_pin.sym} 1240 2100 0 0 {name=l131 lab=lqb}
C {lab_pin.sym} 1280 2100 0 1 {name=l132 lab=vdd}
T {OUTPUT LATCH: TRANSPARENT WHILE P2 AND P2D ARE BOTH LOW} -100 2370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MENA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 2470 0 1 {name=l900 lab=en}
C {lab_pin.sym} 20 2530 0 1 {name=l901 lab=vss}
C {lab_pin.sym} -20 2500 0 0 {name=l902 lab=p2}
C {lab_pin.sym} 20 2500 0 1 {name=l903 lab=vss}
T {opens after p2d falls and closes as p2 rises} -60 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2500 0 0 {name=MENB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 440 2470 0 1 {name=l904 lab=en}
C {lab_pin.sym} 440 2530 0 1 {name=l905 lab=vss}
C {lab_pin.sym} 400 2500 0 0 {name=l906 lab=p2d}
C {lab_pin.sym} 440 2500 0 1 {name=l907 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2500 0 0 {name=MENPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 860 2470 0 1 {name=l908 lab=vdd}
C {lab_pin.sym} 860 2530 0 1 {name=l909 lab=en_m}
C {lab_pin.sym} 820 2500 0 0 {name=l910 lab=p2}
C {lab_pin.sym} 860 2500 0 1 {name=l911 lab=vdd}
T {series P 2x} 780 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2500 0 0 {name=MENPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1280 2470 0 1 {name=l912 lab=en_m}
C {lab_pin.sym} 1280 2530 0 1 {name=l913 lab=en}
C {lab_pin.sym} 1240 2500 0 0 {name=l914 lab=p2d}
C {lab_pin.sym} 1280 2500 0 1 {name=l915 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2900 0 0 {name=MGSN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 2870 0 1 {name=l916 lab=sn}
C {lab_pin.sym} 20 2930 0 1 {name=l917 lab=xs}
C {lab_pin.sym} -20 2900 0 0 {name=l918 lab=en}
C {lab_pin.sym} 20 2900 0 1 {name=l919 lab=vss}
T {gate NANDs: en next to the output, so the\nstack node is never left floating at vss} -60 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2900 0 0 {name=MGSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 440 2870 0 1 {name=l920 lab=xs}
C {lab_pin.sym} 440 2930 0 1 {name=l921 lab=vss}
C {lab_pin.sym} 400 2900 0 0 {name=l922 lab=nb}
C {lab_pin.sym} 440 2900 0 1 {name=l923 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2900 0 0 {name=MGSP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 2870 0 1 {name=l924 lab=vdd}
C {lab_pin.sym} 860 2930 0 1 {name=l925 lab=sn}
C {lab_pin.sym} 820 2900 0 0 {name=l926 lab=nb}
C {lab_pin.sym} 860 2900 0 1 {name=l927 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2900 0 0 {name=MGSP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 2870 0 1 {name=l928 lab=vdd}
C {lab_pin.sym} 1280 2930 0 1 {name=l929 lab=sn}
C {lab_pin.sym} 1240 2900 0 0 {name=l930 lab=en}
C {lab_pin.sym} 1280 2900 0 1 {name=l931 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2900 0 0 {name=MGRN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 2870 0 1 {name=l932 lab=rn}
C {lab_pin.sym} 1700 2930 0 1 {name=l933 lab=xr}
C {lab_pin.sym} 1660 2900 0 0 {name=l934 lab=en}
C {lab_pin.sym} 1700 2900 0 1 {name=l935 lab=vss}
T {matches MGSN1: equal loads on na and nb} 1620 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2900 0 0 {name=MGRN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 2870 0 1 {name=l936 lab=xr}
C {lab_pin.sym} 2120 2930 0 1 {name=l937 lab=vss}
C {lab_pin.sym} 2080 2900 0 0 {name=l938 lab=na}
C {lab_pin.sym} 2120 2900 0 1 {name=l939 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MGRP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 3170 0 1 {name=l940 lab=vdd}
C {lab_pin.sym} 20 3230 0 1 {name=l941 lab=rn}
C {lab_pin.sym} -20 3200 0 0 {name=l942 lab=na}
C {lab_pin.sym} 20 3200 0 1 {name=l943 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3200 0 0 {name=MGRP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 440 3170 0 1 {name=l944 lab=vdd}
C {lab_pin.sym} 440 3230 0 1 {name=l945 lab=rn}
C {lab_pin.sym} 400 3200 0 0 {name=l946 lab=en}
C {lab_pin.sym} 440 3200 0 1 {name=l947 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MLQN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 3570 0 1 {name=l948 lab=lq}
C {lab_pin.sym} 20 3630 0 1 {name=l949 lab=xq}
C {lab_pin.sym} -20 3600 0 0 {name=l950 lab=sn}
C {lab_pin.sym} 20 3600 0 1 {name=l951 lab=vss}
T {holding NANDs: as the SR latch} -60 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3600 0 0 {name=MLQN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 440 3570 0 1 {name=l952 lab=xq}
C {lab_pin.sym} 440 3630 0 1 {name=l953 lab=vss}
C {lab_pin.sym} 400 3600 0 0 {name=l954 lab=lqb}
C {lab_pin.sym} 440 3600 0 1 {name=l955 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3600 0 0 {name=MLQP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 3570 0 1 {name=l956 lab=vdd}
C {lab_pin.sym} 860 3630 0 1 {name=l957 lab=lq}
C {lab_pin.sym} 820 3600 0 0 {name=l958 lab=sn}
C {lab_pin.sym} 860 3600 0 1 {name=l959 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3600 0 0 {name=MLQP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 3570 0 1 {name=l960 lab=vdd}
C {lab_pin.sym} 1280 3630 0 1 {name=l961 lab=lq}
C {lab_pin.sym} 1240 3600 0 0 {name=l962 lab=lqb}
C {lab_pin.sym} 1280 3600 0 1 {name=l963 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3600 0 0 {name=MLBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 3570 0 1 {name=l964 lab=lqb}
C {lab_pin.sym} 1700 3630 0 1 {name=l965 lab=xqb}
C {lab_pin.sym} 1660 3600 0 0 {name=l966 lab=rn}
C {lab_pin.sym} 1700 3600 0 1 {name=l967 lab=vss}
T {matches MLQN1} 1620 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3600 0 0 {name=MLBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 3570 0 1 {name=l968 lab=xqb}
C {lab_pin.sym} 2120 3630 0 1 {name=l969 lab=vss}
C {lab_pin.sym} 2080 3600 0 0 {name=l970 lab=lq}
C {lab_pin.sym} 2120 3600 0 1 {name=l971 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MLBP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 3870 0 1 {name=l972 lab=vdd}
C {lab_pin.sym} 20 3930 0 1 {name=l973 lab=lqb}
C {lab_pin.sym} -20 3900 0 0 {name=l974 lab=rn}
C {lab_pin.sym} 20 3900 0 1 {name=l975 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3900 0 0 {name=MLBP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 440 3870 0 1 {name=l976 lab=vdd}
C {lab_pin.sym} 440 3930 0 1 {name=l977 lab=lqb}
C {lab_pin.sym} 400 3900 0 0 {name=l978 lab=lq}
C {lab_pin.sym} 440 3900 0 1 {name=l979 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 840 1700 0 0 {name=CHA model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1670 0 1 {name=l980 lab=vss}
C {lab_pin.sym} 840 1730 0 1 {name=l981 lab=na}
T {20 fF: the held decision's nodes carry 24 fC,\nmore than ngspice's charge tolerance (10 fC);\nwith a few fF a long step could land the latch\nin its other state (seen in simulation only);\ntop plate on vss, as in qc_clkgen} 780 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1700 0 0 {name=CHB model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1670 0 1 {name=l982 lab=vss}
C {lab_pin.sym} 1260 1730 0 1 {name=l983 lab=nb}
T {matches CHA} 1200 1745 0 0 0.2 0.2 {}
