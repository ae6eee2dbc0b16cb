v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -560 -940 0 0 {name=p1 lab=cxd}
C {iopin.sym} -560 -910 0 0 {name=p2 lab=vg}
C {ipin.sym} -600 -880 0 0 {name=p3 lab=base5}
C {ipin.sym} -600 -850 0 0 {name=p4 lab=base4}
C {ipin.sym} -600 -820 0 0 {name=p5 lab=base3}
C {ipin.sym} -600 -790 0 0 {name=p6 lab=base2}
C {ipin.sym} -600 -760 0 0 {name=p7 lab=base1}
C {ipin.sym} -600 -730 0 0 {name=p8 lab=base0}
C {ipin.sym} -660 -730 0 0 {name=p15 lab=inv}
C {ipin.sym} -600 -700 0 0 {name=p9 lab=p1d}
C {ipin.sym} -600 -670 0 0 {name=p10 lab=p1db}
C {ipin.sym} -600 -640 0 0 {name=p11 lab=p2d}
C {ipin.sym} -600 -610 0 0 {name=p12 lab=p2db}
C {iopin.sym} -560 -580 0 0 {name=p13 lab=vdd}
C {iopin.sym} -560 -550 0 0 {name=p14 lab=vss}
T {PLATE DRIVER OF CXD} -300 -1000 0 0 0.4 0.4 {}
T {P on in raise, N on in lower (PHASE SELECTION below).
P 2/0.13 and N 0.5/0.13: their edges into Cx + Cp1 = 7 pF keep pace with
the baseline's, so VG moves at most about 35 mV at each plate edge in either sense (int1_settle).} -300 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -820 0 0 {name=MPCXD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -220 -790 0 1 {name=l1 lab=cxd}
C {lab_pin.sym} -220 -850 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -260 -820 0 0 {name=l3 lab=raiseb}
C {lab_pin.sym} -220 -820 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -700 0 0 {name=MNCXD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -220 -730 0 1 {name=l5 lab=cxd}
C {lab_pin.sym} -220 -670 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -260 -700 0 0 {name=l7 lab=lower}
C {lab_pin.sym} -220 -700 0 1 {name=l8 lab=vss}
T {FIXED BASELINE, 1.40 PF} 100 -1000 0 0 0.4 0.4 {}
T {Always selected: plate to vdd in lower, to vss in raise.
Minimum drivers: 1.4 pF at 9 k (P, ss_cold) is 13 ns.} 100 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -820 0 0 {name=MPFIX l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 180 -790 0 1 {name=l9 lab=plate_fix}
C {lab_pin.sym} 180 -850 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 140 -820 0 0 {name=l11 lab=lowerb}
C {lab_pin.sym} 180 -820 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -700 0 0 {name=MNFIX l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 180 -730 0 1 {name=l13 lab=plate_fix}
C {lab_pin.sym} 180 -670 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 140 -700 0 0 {name=l15 lab=raise}
C {lab_pin.sym} 180 -700 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 -760 0 0 {name=CFIX[69:0] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -790 0 1 {name=l17 lab=vg}
C {lab_pin.sym} 360 -730 0 1 {name=l18 lab=plate_fix}
T {70 units of 20.02 fF = 1.401 pF, drawn like the binary
units so that both scale alike over the cap corners} 100 -640 0 0 0.25 0.25 {}
T {UNIT CAPACITOR} 700 -1000 0 0 0.4 0.4 {}
T {cap_cmim 3.6 um x 3.6 um: 1.5 fF/um2 x 12.96 um2 = 19.44 fF
plus 40 aF/um x 14.4 um of edge = 0.58 fF, so Cu = 20.02 fF.
The top plate (PLUS, c0) faces vg and the bottom plate (MINUS, c1)
the driven side: extraction puts the bottom plate's parasitic to
substrate there, where the drivers charge it from the rails,
instead of on vg, where it would lower beta and couple substrate noise.} 700 -960 0 0 0.25 0.25 {}
T {BINARY BASELINE, BASE x 20 FF} -700 -420 0 0 0.4 0.4 {}
T {Selected bit: P on in lower, N on in raise. Unselected bit: N on, plate held at vss.
up = NAND(lower, base), dn = NAND(raiseb, base); lower and raise never overlap, so neither do P and N.
Minimum devices: 640 fF at 9 k (P, ss_cold) is 6 ns, and each NAND drives one gate.} -700 -380 0 0 0.25 0.25 {}
T {BIT 5, 32 UNITS} -620 -280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -220 0 0 {name=MPUP5A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -540 -190 0 1 {name=l19 lab=up5}
C {lab_pin.sym} -540 -250 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -580 -220 0 0 {name=l21 lab=lower}
C {lab_pin.sym} -540 -220 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -220 0 0 {name=MPUP5B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -320 -190 0 1 {name=l23 lab=up5}
C {lab_pin.sym} -320 -250 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -360 -220 0 0 {name=l25 lab=base5}
C {lab_pin.sym} -320 -220 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -110 0 0 {name=MNUP5A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -540 -140 0 1 {name=l27 lab=up5}
C {lab_pin.sym} -540 -80 0 1 {name=l28 lab=stack_up5}
C {lab_pin.sym} -580 -110 0 0 {name=l29 lab=lower}
C {lab_pin.sym} -540 -110 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -20 0 0 {name=MNUP5B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -540 -50 0 1 {name=l31 lab=stack_up5}
C {lab_pin.sym} -540 10 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -580 -20 0 0 {name=l33 lab=base5}
C {lab_pin.sym} -540 -20 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 110 0 0 {name=MPDN5A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -540 140 0 1 {name=l35 lab=dn5}
C {lab_pin.sym} -540 80 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} -580 110 0 0 {name=l37 lab=raiseb}
C {lab_pin.sym} -540 110 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 110 0 0 {name=MPDN5B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -320 140 0 1 {name=l39 lab=dn5}
C {lab_pin.sym} -320 80 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} -360 110 0 0 {name=l41 lab=base5}
C {lab_pin.sym} -320 110 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 220 0 0 {name=MNDN5A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -540 190 0 1 {name=l43 lab=dn5}
C {lab_pin.sym} -540 250 0 1 {name=l44 lab=stack_dn5}
C {lab_pin.sym} -580 220 0 0 {name=l45 lab=raiseb}
C {lab_pin.sym} -540 220 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 310 0 0 {name=MNDN5B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -540 280 0 1 {name=l47 lab=stack_dn5}
C {lab_pin.sym} -540 340 0 1 {name=l48 lab=vss}
C {lab_pin.sym} -580 310 0 0 {name=l49 lab=base5}
C {lab_pin.sym} -540 310 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 440 0 0 {name=MPB5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -540 470 0 1 {name=l51 lab=plate5}
C {lab_pin.sym} -540 410 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} -580 440 0 0 {name=l53 lab=up5}
C {lab_pin.sym} -540 440 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 550 0 0 {name=MNB5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -540 520 0 1 {name=l55 lab=plate5}
C {lab_pin.sym} -540 580 0 1 {name=l56 lab=vss}
C {lab_pin.sym} -580 550 0 0 {name=l57 lab=dn5}
C {lab_pin.sym} -540 550 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -340 495 0 0 {name=CB5[31:0] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -340 465 0 1 {name=l59 lab=vg}
C {lab_pin.sym} -340 525 0 1 {name=l60 lab=plate5}
T {BIT 4, 16 UNITS} -60 -280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MPUP4A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -190 0 1 {name=l61 lab=up4}
C {lab_pin.sym} 20 -250 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} -20 -220 0 0 {name=l63 lab=lower}
C {lab_pin.sym} 20 -220 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -220 0 0 {name=MPUP4B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 240 -190 0 1 {name=l65 lab=up4}
C {lab_pin.sym} 240 -250 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 200 -220 0 0 {name=l67 lab=base4}
C {lab_pin.sym} 240 -220 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -110 0 0 {name=MNUP4A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -140 0 1 {name=l69 lab=up4}
C {lab_pin.sym} 20 -80 0 1 {name=l70 lab=stack_up4}
C {lab_pin.sym} -20 -110 0 0 {name=l71 lab=lower}
C {lab_pin.sym} 20 -110 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MNUP4B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -50 0 1 {name=l73 lab=stack_up4}
C {lab_pin.sym} 20 10 0 1 {name=l74 lab=vss}
C {lab_pin.sym} -20 -20 0 0 {name=l75 lab=base4}
C {lab_pin.sym} 20 -20 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 110 0 0 {name=MPDN4A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 140 0 1 {name=l77 lab=dn4}
C {lab_pin.sym} 20 80 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} -20 110 0 0 {name=l79 lab=raiseb}
C {lab_pin.sym} 20 110 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 110 0 0 {name=MPDN4B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 240 140 0 1 {name=l81 lab=dn4}
C {lab_pin.sym} 240 80 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 200 110 0 0 {name=l83 lab=base4}
C {lab_pin.sym} 240 110 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNDN4A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 190 0 1 {name=l85 lab=dn4}
C {lab_pin.sym} 20 250 0 1 {name=l86 lab=stack_dn4}
C {lab_pin.sym} -20 220 0 0 {name=l87 lab=raiseb}
C {lab_pin.sym} 20 220 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 310 0 0 {name=MNDN4B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 280 0 1 {name=l89 lab=stack_dn4}
C {lab_pin.sym} 20 340 0 1 {name=l90 lab=vss}
C {lab_pin.sym} -20 310 0 0 {name=l91 lab=base4}
C {lab_pin.sym} 20 310 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPB4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 470 0 1 {name=l93 lab=plate4}
C {lab_pin.sym} 20 410 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l95 lab=up4}
C {lab_pin.sym} 20 440 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MNB4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 520 0 1 {name=l97 lab=plate4}
C {lab_pin.sym} 20 580 0 1 {name=l98 lab=vss}
C {lab_pin.sym} -20 550 0 0 {name=l99 lab=dn4}
C {lab_pin.sym} 20 550 0 1 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 495 0 0 {name=CB4[15:0] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 465 0 1 {name=l101 lab=vg}
C {lab_pin.sym} 220 525 0 1 {name=l102 lab=plate4}
T {BIT 3, 8 UNITS} 500 -280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -220 0 0 {name=MPUP3A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 580 -190 0 1 {name=l103 lab=up3}
C {lab_pin.sym} 580 -250 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 540 -220 0 0 {name=l105 lab=lower}
C {lab_pin.sym} 580 -220 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -220 0 0 {name=MPUP3B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 -190 0 1 {name=l107 lab=up3}
C {lab_pin.sym} 800 -250 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 760 -220 0 0 {name=l109 lab=base3}
C {lab_pin.sym} 800 -220 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -110 0 0 {name=MNUP3A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 580 -140 0 1 {name=l111 lab=up3}
C {lab_pin.sym} 580 -80 0 1 {name=l112 lab=stack_up3}
C {lab_pin.sym} 540 -110 0 0 {name=l113 lab=lower}
C {lab_pin.sym} 580 -110 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -20 0 0 {name=MNUP3B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 580 -50 0 1 {name=l115 lab=stack_up3}
C {lab_pin.sym} 580 10 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 540 -20 0 0 {name=l117 lab=base3}
C {lab_pin.sym} 580 -20 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 110 0 0 {name=MPDN3A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 580 140 0 1 {name=l119 lab=dn3}
C {lab_pin.sym} 580 80 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 540 110 0 0 {name=l121 lab=raiseb}
C {lab_pin.sym} 580 110 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 110 0 0 {name=MPDN3B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 140 0 1 {name=l123 lab=dn3}
C {lab_pin.sym} 800 80 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 760 110 0 0 {name=l125 lab=base3}
C {lab_pin.sym} 800 110 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 220 0 0 {name=MNDN3A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 580 190 0 1 {name=l127 lab=dn3}
C {lab_pin.sym} 580 250 0 1 {name=l128 lab=stack_dn3}
C {lab_pin.sym} 540 220 0 0 {name=l129 lab=raiseb}
C {lab_pin.sym} 580 220 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 310 0 0 {name=MNDN3B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 580 280 0 1 {name=l131 lab=stack_dn3}
C {lab_pin.sym} 580 340 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 540 310 0 0 {name=l133 lab=base3}
C {lab_pin.sym} 580 310 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 440 0 0 {name=MPB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 580 470 0 1 {name=l135 lab=plate3}
C {lab_pin.sym} 580 410 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 540 440 0 0 {name=l137 lab=up3}
C {lab_pin.sym} 580 440 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 550 0 0 {name=MNB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 580 520 0 1 {name=l139 lab=plate3}
C {lab_pin.sym} 580 580 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 540 550 0 0 {name=l141 lab=dn3}
C {lab_pin.sym} 580 550 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 495 0 0 {name=CB3[7:0] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 465 0 1 {name=l143 lab=vg}
C {lab_pin.sym} 780 525 0 1 {name=l144 lab=plate3}
T {BIT 2, 4 UNITS} 1060 -280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -220 0 0 {name=MPUP2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1140 -190 0 1 {name=l145 lab=up2}
C {lab_pin.sym} 1140 -250 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1100 -220 0 0 {name=l147 lab=lower}
C {lab_pin.sym} 1140 -220 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -220 0 0 {name=MPUP2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1360 -190 0 1 {name=l149 lab=up2}
C {lab_pin.sym} 1360 -250 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1320 -220 0 0 {name=l151 lab=base2}
C {lab_pin.sym} 1360 -220 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -110 0 0 {name=MNUP2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1140 -140 0 1 {name=l153 lab=up2}
C {lab_pin.sym} 1140 -80 0 1 {name=l154 lab=stack_up2}
C {lab_pin.sym} 1100 -110 0 0 {name=l155 lab=lower}
C {lab_pin.sym} 1140 -110 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -20 0 0 {name=MNUP2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1140 -50 0 1 {name=l157 lab=stack_up2}
C {lab_pin.sym} 1140 10 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1100 -20 0 0 {name=l159 lab=base2}
C {lab_pin.sym} 1140 -20 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 110 0 0 {name=MPDN2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1140 140 0 1 {name=l161 lab=dn2}
C {lab_pin.sym} 1140 80 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 1100 110 0 0 {name=l163 lab=raiseb}
C {lab_pin.sym} 1140 110 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 110 0 0 {name=MPDN2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1360 140 0 1 {name=l165 lab=dn2}
C {lab_pin.sym} 1360 80 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 1320 110 0 0 {name=l167 lab=base2}
C {lab_pin.sym} 1360 110 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 220 0 0 {name=MNDN2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1140 190 0 1 {name=l169 lab=dn2}
C {lab_pin.sym} 1140 250 0 1 {name=l170 lab=stack_dn2}
C {lab_pin.sym} 1100 220 0 0 {name=l171 lab=raiseb}
C {lab_pin.sym} 1140 220 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 310 0 0 {name=MNDN2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1140 280 0 1 {name=l173 lab=stack_dn2}
C {lab_pin.sym} 1140 340 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1100 310 0 0 {name=l175 lab=base2}
C {lab_pin.sym} 1140 310 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 440 0 0 {name=MPB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1140 470 0 1 {name=l177 lab=plate2}
C {lab_pin.sym} 1140 410 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 1100 440 0 0 {name=l179 lab=up2}
C {lab_pin.sym} 1140 440 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 550 0 0 {name=MNB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1140 520 0 1 {name=l181 lab=plate2}
C {lab_pin.sym} 1140 580 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1100 550 0 0 {name=l183 lab=dn2}
C {lab_pin.sym} 1140 550 0 1 {name=l184 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1340 495 0 0 {name=CB2[3:0] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1340 465 0 1 {name=l185 lab=vg}
C {lab_pin.sym} 1340 525 0 1 {name=l186 lab=plate2}
T {BIT 1, 2 UNITS} 1620 -280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -220 0 0 {name=MPUP1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1700 -190 0 1 {name=l187 lab=up1}
C {lab_pin.sym} 1700 -250 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 1660 -220 0 0 {name=l189 lab=lower}
C {lab_pin.sym} 1700 -220 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -220 0 0 {name=MPUP1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1920 -190 0 1 {name=l191 lab=up1}
C {lab_pin.sym} 1920 -250 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 1880 -220 0 0 {name=l193 lab=base1}
C {lab_pin.sym} 1920 -220 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -110 0 0 {name=MNUP1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1700 -140 0 1 {name=l195 lab=up1}
C {lab_pin.sym} 1700 -80 0 1 {name=l196 lab=stack_up1}
C {lab_pin.sym} 1660 -110 0 0 {name=l197 lab=lower}
C {lab_pin.sym} 1700 -110 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -20 0 0 {name=MNUP1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1700 -50 0 1 {name=l199 lab=stack_up1}
C {lab_pin.sym} 1700 10 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 1660 -20 0 0 {name=l201 lab=base1}
C {lab_pin.sym} 1700 -20 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 110 0 0 {name=MPDN1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1700 140 0 1 {name=l203 lab=dn1}
C {lab_pin.sym} 1700 80 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 1660 110 0 0 {name=l205 lab=raiseb}
C {lab_pin.sym} 1700 110 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 110 0 0 {name=MPDN1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1920 140 0 1 {name=l207 lab=dn1}
C {lab_pin.sym} 1920 80 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 1880 110 0 0 {name=l209 lab=base1}
C {lab_pin.sym} 1920 110 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=MNDN1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1700 190 0 1 {name=l211 lab=dn1}
C {lab_pin.sym} 1700 250 0 1 {name=l212 lab=stack_dn1}
C {lab_pin.sym} 1660 220 0 0 {name=l213 lab=raiseb}
C {lab_pin.sym} 1700 220 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 310 0 0 {name=MNDN1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1700 280 0 1 {name=l215 lab=stack_dn1}
C {lab_pin.sym} 1700 340 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 1660 310 0 0 {name=l217 lab=base1}
C {lab_pin.sym} 1700 310 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 440 0 0 {name=MPB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1700 470 0 1 {name=l219 lab=plate1}
C {lab_pin.sym} 1700 410 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 1660 440 0 0 {name=l221 lab=up1}
C {lab_pin.sym} 1700 440 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 550 0 0 {name=MNB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1700 520 0 1 {name=l223 lab=plate1}
C {lab_pin.sym} 1700 580 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 1660 550 0 0 {name=l225 lab=dn1}
C {lab_pin.sym} 1700 550 0 1 {name=l226 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 495 0 0 {name=CB1[1:0] model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 465 0 1 {name=l227 lab=vg}
C {lab_pin.sym} 1900 525 0 1 {name=l228 lab=plate1}
T {BIT 0, 1 UNIT} 2180 -280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -220 0 0 {name=MPUP0A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2260 -190 0 1 {name=l229 lab=up0}
C {lab_pin.sym} 2260 -250 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 2220 -220 0 0 {name=l231 lab=lower}
C {lab_pin.sym} 2260 -220 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -220 0 0 {name=MPUP0B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2480 -190 0 1 {name=l233 lab=up0}
C {lab_pin.sym} 2480 -250 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 2440 -220 0 0 {name=l235 lab=base0}
C {lab_pin.sym} 2480 -220 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -110 0 0 {name=MNUP0A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2260 -140 0 1 {name=l237 lab=up0}
C {lab_pin.sym} 2260 -80 0 1 {name=l238 lab=stack_up0}
C {lab_pin.sym} 2220 -110 0 0 {name=l239 lab=lower}
C {lab_pin.sym} 2260 -110 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -20 0 0 {name=MNUP0B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2260 -50 0 1 {name=l241 lab=stack_up0}
C {lab_pin.sym} 2260 10 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 2220 -20 0 0 {name=l243 lab=base0}
C {lab_pin.sym} 2260 -20 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 110 0 0 {name=MPDN0A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2260 140 0 1 {name=l245 lab=dn0}
C {lab_pin.sym} 2260 80 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 2220 110 0 0 {name=l247 lab=raiseb}
C {lab_pin.sym} 2260 110 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 110 0 0 {name=MPDN0B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2480 140 0 1 {name=l249 lab=dn0}
C {lab_pin.sym} 2480 80 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 2440 110 0 0 {name=l251 lab=base0}
C {lab_pin.sym} 2480 110 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 220 0 0 {name=MNDN0A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2260 190 0 1 {name=l253 lab=dn0}
C {lab_pin.sym} 2260 250 0 1 {name=l254 lab=stack_dn0}
C {lab_pin.sym} 2220 220 0 0 {name=l255 lab=raiseb}
C {lab_pin.sym} 2260 220 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 310 0 0 {name=MNDN0B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2260 280 0 1 {name=l257 lab=stack_dn0}
C {lab_pin.sym} 2260 340 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 2220 310 0 0 {name=l259 lab=base0}
C {lab_pin.sym} 2260 310 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 440 0 0 {name=MPB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2260 470 0 1 {name=l261 lab=plate0}
C {lab_pin.sym} 2260 410 0 1 {name=l262 lab=vdd}
C {lab_pin.sym} 2220 440 0 0 {name=l263 lab=up0}
C {lab_pin.sym} 2260 440 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 550 0 0 {name=MNB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2260 520 0 1 {name=l265 lab=plate0}
C {lab_pin.sym} 2260 580 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 2220 550 0 0 {name=l267 lab=dn0}
C {lab_pin.sym} 2260 550 0 1 {name=l268 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2460 495 0 0 {name=CB0 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2460 465 0 1 {name=l269 lab=vg}
C {lab_pin.sym} 2460 525 0 1 {name=l270 lab=plate0}
T {SENSE LATCH} -700 800 0 0 0.4 0.4 {}
T {INV reaches the plates only while p2d is low: it changes in a p2, and a plate that took
the new sense within a p2 would put a wrong charge into Cint1. inv_store is driven by the
input gate while p2d is low and by the keeper while it is high, so it never floats.
Minimum devices: inv_held and inv_heldb each drive eight gates of the phase selection, a few fF.} -700 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 970 0 0 {name=MNLIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -620 940 0 1 {name=l401 lab=inv_store}
C {lab_pin.sym} -620 1000 0 1 {name=l402 lab=inv}
C {lab_pin.sym} -660 970 0 0 {name=l403 lab=p2db}
C {lab_pin.sym} -620 970 0 1 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 970 0 0 {name=MPLIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -420 1000 0 1 {name=l405 lab=inv_store}
C {lab_pin.sym} -420 940 0 1 {name=l406 lab=inv}
C {lab_pin.sym} -460 970 0 0 {name=l407 lab=p2d}
C {lab_pin.sym} -420 970 0 1 {name=l408 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 970 0 0 {name=MPLI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -220 1000 0 1 {name=l409 lab=inv_heldb}
C {lab_pin.sym} -220 940 0 1 {name=l410 lab=vdd}
C {lab_pin.sym} -260 970 0 0 {name=l411 lab=inv_store}
C {lab_pin.sym} -220 970 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 1080 0 0 {name=MNLI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -220 1050 0 1 {name=l413 lab=inv_heldb}
C {lab_pin.sym} -220 1110 0 1 {name=l414 lab=vss}
C {lab_pin.sym} -260 1080 0 0 {name=l415 lab=inv_store}
C {lab_pin.sym} -220 1080 0 1 {name=l416 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 970 0 0 {name=MPLI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -20 1000 0 1 {name=l417 lab=inv_held}
C {lab_pin.sym} -20 940 0 1 {name=l418 lab=vdd}
C {lab_pin.sym} -60 970 0 0 {name=l419 lab=inv_heldb}
C {lab_pin.sym} -20 970 0 1 {name=l420 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 1080 0 0 {name=MNLI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -20 1050 0 1 {name=l421 lab=inv_held}
C {lab_pin.sym} -20 1110 0 1 {name=l422 lab=vss}
C {lab_pin.sym} -60 1080 0 0 {name=l423 lab=inv_heldb}
C {lab_pin.sym} -20 1080 0 1 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 970 0 0 {name=MNLKP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 180 940 0 1 {name=l425 lab=inv_store}
C {lab_pin.sym} 180 1000 0 1 {name=l426 lab=inv_held}
C {lab_pin.sym} 140 970 0 0 {name=l427 lab=p2d}
C {lab_pin.sym} 180 970 0 1 {name=l428 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 970 0 0 {name=MPLKP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 380 1000 0 1 {name=l429 lab=inv_store}
C {lab_pin.sym} 380 940 0 1 {name=l430 lab=inv_held}
C {lab_pin.sym} 340 970 0 0 {name=l431 lab=p2db}
C {lab_pin.sym} 380 970 0 1 {name=l432 lab=vdd}
T {input gate, open while p2d is low} -700 1030 0 0 0.25 0.25 {}
T {keeper, closed while p2d is high} 140 1030 0 0 0.25 0.25 {}
T {PHASE SELECTION} -700 1220 0 0 0.4 0.4 {}
T {raise: the phase in which the element's plate rises and the baseline falls (p2d, or p1d with INV).
lower: the phase in which the element's plate falls and the baseline rises (p1d, or p2d with INV).
Each is a transmission-gate multiplexer on the clock generator's phases, so CXD's drivers and the
baseline's come out of the same selection with the same small added delay, and the binary bits keep
their one NAND as before. INV changes only in the gap after p2d falls, where both inputs of every
multiplexer are equal (p1d = p2d = 0, p1db = p2db = 1), so no output moves while the selects cross.
Gates with stacks were not used: a stack node behind a select held off floats between clock edges,
and at ss_cold such nodes gave the simulator's matrix four times the fill-in (exc_drive).
Minimum devices: raiseb and lower each carry one CXD gate and six NAND inputs, raise and lowerb
one gate of the fixed group.} -700 1260 0 0 0.25 0.25 {}
T {raise = INV ? p1d : p2d} -700 1490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 1550 0 0 {name=MNRAH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -620 1520 0 1 {name=l433 lab=raise}
C {lab_pin.sym} -620 1580 0 1 {name=l434 lab=p1d}
C {lab_pin.sym} -660 1550 0 0 {name=l435 lab=inv_held}
C {lab_pin.sym} -620 1550 0 1 {name=l436 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 1550 0 0 {name=MPRAH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -420 1580 0 1 {name=l437 lab=raise}
C {lab_pin.sym} -420 1520 0 1 {name=l438 lab=p1d}
C {lab_pin.sym} -460 1550 0 0 {name=l439 lab=inv_heldb}
C {lab_pin.sym} -420 1550 0 1 {name=l440 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 1660 0 0 {name=MNRAC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -620 1630 0 1 {name=l441 lab=raise}
C {lab_pin.sym} -620 1690 0 1 {name=l442 lab=p2d}
C {lab_pin.sym} -660 1660 0 0 {name=l443 lab=inv_heldb}
C {lab_pin.sym} -620 1660 0 1 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 1660 0 0 {name=MPRAC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -420 1690 0 1 {name=l445 lab=raise}
C {lab_pin.sym} -420 1630 0 1 {name=l446 lab=p2d}
C {lab_pin.sym} -460 1660 0 0 {name=l447 lab=inv_held}
C {lab_pin.sym} -420 1660 0 1 {name=l448 lab=vdd}
T {raiseb = INV ? p1db : p2db} -140 1490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1550 0 0 {name=MNRBH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -60 1520 0 1 {name=l449 lab=raiseb}
C {lab_pin.sym} -60 1580 0 1 {name=l450 lab=p1db}
C {lab_pin.sym} -100 1550 0 0 {name=l451 lab=inv_held}
C {lab_pin.sym} -60 1550 0 1 {name=l452 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1550 0 0 {name=MPRBH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 140 1580 0 1 {name=l453 lab=raiseb}
C {lab_pin.sym} 140 1520 0 1 {name=l454 lab=p1db}
C {lab_pin.sym} 100 1550 0 0 {name=l455 lab=inv_heldb}
C {lab_pin.sym} 140 1550 0 1 {name=l456 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1660 0 0 {name=MNRBC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -60 1630 0 1 {name=l457 lab=raiseb}
C {lab_pin.sym} -60 1690 0 1 {name=l458 lab=p2db}
C {lab_pin.sym} -100 1660 0 0 {name=l459 lab=inv_heldb}
C {lab_pin.sym} -60 1660 0 1 {name=l460 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1660 0 0 {name=MPRBC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 140 1690 0 1 {name=l461 lab=raiseb}
C {lab_pin.sym} 140 1630 0 1 {name=l462 lab=p2db}
C {lab_pin.sym} 100 1660 0 0 {name=l463 lab=inv_held}
C {lab_pin.sym} 140 1660 0 1 {name=l464 lab=vdd}
T {lower = INV ? p2d : p1d} 420 1490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1550 0 0 {name=MNLOH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 500 1520 0 1 {name=l465 lab=lower}
C {lab_pin.sym} 500 1580 0 1 {name=l466 lab=p2d}
C {lab_pin.sym} 460 1550 0 0 {name=l467 lab=inv_held}
C {lab_pin.sym} 500 1550 0 1 {name=l468 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1550 0 0 {name=MPLOH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 700 1580 0 1 {name=l469 lab=lower}
C {lab_pin.sym} 700 1520 0 1 {name=l470 lab=p2d}
C {lab_pin.sym} 660 1550 0 0 {name=l471 lab=inv_heldb}
C {lab_pin.sym} 700 1550 0 1 {name=l472 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1660 0 0 {name=MNLOC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 500 1630 0 1 {name=l473 lab=lower}
C {lab_pin.sym} 500 1690 0 1 {name=l474 lab=p1d}
C {lab_pin.sym} 460 1660 0 0 {name=l475 lab=inv_heldb}
C {lab_pin.sym} 500 1660 0 1 {name=l476 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1660 0 0 {name=MPLOC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 700 1690 0 1 {name=l477 lab=lower}
C {lab_pin.sym} 700 1630 0 1 {name=l478 lab=p1d}
C {lab_pin.sym} 660 1660 0 0 {name=l479 lab=inv_held}
C {lab_pin.sym} 700 1660 0 1 {name=l480 lab=vdd}
T {lowerb = INV ? p2db : p1db} 980 1490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1550 0 0 {name=MNLBH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 1520 0 1 {name=l481 lab=lowerb}
C {lab_pin.sym} 1060 1580 0 1 {name=l482 lab=p2db}
C {lab_pin.sym} 1020 1550 0 0 {name=l483 lab=inv_held}
C {lab_pin.sym} 1060 1550 0 1 {name=l484 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1550 0 0 {name=MPLBH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1260 1580 0 1 {name=l485 lab=lowerb}
C {lab_pin.sym} 1260 1520 0 1 {name=l486 lab=p2db}
C {lab_pin.sym} 1220 1550 0 0 {name=l487 lab=inv_heldb}
C {lab_pin.sym} 1260 1550 0 1 {name=l488 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1660 0 0 {name=MNLBC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 1630 0 1 {name=l489 lab=lowerb}
C {lab_pin.sym} 1060 1690 0 1 {name=l490 lab=p1db}
C {lab_pin.sym} 1020 1660 0 0 {name=l491 lab=inv_heldb}
C {lab_pin.sym} 1060 1660 0 1 {name=l492 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1660 0 0 {name=MPLBC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1260 1690 0 1 {name=l493 lab=lowerb}
C {lab_pin.sym} 1260 1630 0 1 {name=l494 lab=p1db}
C {lab_pin.sym} 1220 1660 0 0 {name=l495 lab=inv_held}
C {lab_pin.sym} 1260 1660 0 1 {name=l496 lab=vdd}
