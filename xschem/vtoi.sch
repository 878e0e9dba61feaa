v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=vhold}
C {ipin.sym} -200 20 0 0 {name=p1 lab=en}
C {ipin.sym} -200 40 0 0 {name=p2 lab=iref}
C {opin.sym} -200 60 0 0 {name=p3 lab=itune}
C {iopin.sym} -200 80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p5 lab=vss}
T {enable: in power-down every path from vdd runs through an off pmos, because an off nmos leaks nA at ff and 70 C} -40 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {inverter} -10 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 240 0 0 1 {name=l6 lab=en}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=enx}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {inverter, stacked for low leakage, small gate for low tunnelling} 250 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=enx}
C {lab_pin.sym} 500 0 0 1 {name=l10 lab=en}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {inverter, stacked} 510 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 1 {name=l14 lab=enb}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vddc}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {header, drop under 3 mV} 770 45 0 0 0.2 0.2 {}
T {centre at vdd / 2: four equal pmos diodes, each in its own well} -40 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=vddc}
C {lab_pin.sym} -20 220 0 1 {name=l18 lab=vc3}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=vc3}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vddc}
T {long and narrow, 0.5 nA at tt, body to source} -10 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 190 0 0 {name=l21 lab=vc3}
C {lab_pin.sym} 240 220 0 1 {name=l22 lab=vc}
C {lab_pin.sym} 280 250 0 0 {name=l23 lab=vc}
C {lab_pin.sym} 280 220 0 0 {name=l24 lab=vc3}
T {body to source} 250 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 190 0 0 {name=l25 lab=vc}
C {lab_pin.sym} 500 220 0 1 {name=l26 lab=vc1}
C {lab_pin.sym} 540 250 0 0 {name=l27 lab=vc1}
C {lab_pin.sym} 540 220 0 0 {name=l28 lab=vc}
T {body to source} 510 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 190 0 0 {name=l29 lab=vc1}
C {lab_pin.sym} 760 220 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 800 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 800 220 0 0 {name=l32 lab=vc1}
T {body to source} 770 265 0 0 0.2 0.2 {}
T {matched followers and strings: the taps sit at k times the follower outputs} -40 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M9 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 410 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 440 0 1 {name=l34 lab=vhold}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=fol}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=vss}
T {smallest gate for under 1 pA; drain on vdd so that the channel stays near vhold in power-down} -10 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M10 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 410 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 240 440 0 1 {name=l38 lab=vc}
C {lab_pin.sym} 280 470 0 0 {name=l39 lab=ref}
C {lab_pin.sym} 280 440 0 0 {name=l40 lab=vss}
T {matches the input follower} 250 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M11 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 410 0 0 {name=l41 lab=sb}
C {lab_pin.sym} 500 440 0 1 {name=l42 lab=en}
C {lab_pin.sym} 540 470 0 0 {name=l43 lab=sbx}
C {lab_pin.sym} 540 440 0 0 {name=l44 lab=vss}
T {string footer, stacked, its leakage keeps the followers just on in power-down} 510 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M12 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 410 0 0 {name=l45 lab=sbx}
C {lab_pin.sym} 760 440 0 1 {name=l46 lab=en}
C {lab_pin.sym} 800 470 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 440 0 0 {name=l48 lab=vss}
T {string footer} 770 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 440 0 0 {name=R1 w=0.5e-6 l=620.5e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1040 410 0 0 {name=l49 lab=fol}
C {lab_pin.sym} 1040 470 0 0 {name=l50 lab=tapf}
T {about 18 Mohm} 1030 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 440 0 0 {name=R2 w=0.5e-6 l=146e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1300 410 0 0 {name=l51 lab=tapf}
C {lab_pin.sym} 1300 470 0 0 {name=l52 lab=sb}
T {about 4.3 Mohm, k = 0.19} 1290 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 660 0 0 {name=R3 w=0.5e-6 l=620.5e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 0 630 0 0 {name=l53 lab=ref}
C {lab_pin.sym} 0 690 0 0 {name=l54 lab=tapr}
T {about 18 Mohm} -10 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 660 0 0 {name=R4 w=0.5e-6 l=146e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 260 630 0 0 {name=l55 lab=tapr}
C {lab_pin.sym} 260 690 0 0 {name=l56 lab=sb}
T {about 4.3 Mohm, k = 0.19} 250 705 0 0 0.2 0.2 {}
T {translinear pair in one well: ie = 2 ir exp(k (fol - ref) / n ut) gives 0.4% per mV, and the threshold spread cancels because both sides share the well and the followers; a divided gate alone would move by that spread over k, about 0.4 V} -40 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M13 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 850 0 0 {name=l57 lab=x}
C {lab_pin.sym} -20 880 0 1 {name=l58 lab=tapf}
C {lab_pin.sym} 20 910 0 0 {name=l59 lab=dr}
C {lab_pin.sym} 20 880 0 0 {name=l60 lab=x}
T {reference side, carries ir} -10 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 880 0 0 {name=M14 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 850 0 0 {name=l61 lab=x}
C {lab_pin.sym} 240 880 0 1 {name=l62 lab=tapr}
C {lab_pin.sym} 280 910 0 0 {name=l63 lab=itune}
C {lab_pin.sym} 280 880 0 0 {name=l64 lab=x}
T {output side, same unit, weak inversion up to 100 nA} 250 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=M15 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 850 0 0 {name=l65 lab=x}
C {lab_pin.sym} 500 880 0 1 {name=l66 lab=tapr}
C {lab_pin.sym} 540 910 0 0 {name=l67 lab=itune}
C {lab_pin.sym} 540 880 0 0 {name=l68 lab=x}
T {unit} 510 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 880 0 0 {name=M16 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 850 0 0 {name=l69 lab=drs}
C {lab_pin.sym} 760 880 0 1 {name=l70 lab=iref}
C {lab_pin.sym} 800 910 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 800 880 0 0 {name=l72 lab=vss}
T {ir, two units in series, 10 nA} 770 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=M17 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 850 0 0 {name=l73 lab=dr}
C {lab_pin.sym} 1020 880 0 1 {name=l74 lab=iref}
C {lab_pin.sym} 1060 910 0 0 {name=l75 lab=drs}
C {lab_pin.sym} 1060 880 0 0 {name=l76 lab=vss}
T {series unit} 1030 925 0 0 0.2 0.2 {}
T {flipped follower: x is fed a fixed current and the shunt takes what the pair does not, so x follows tapf at once} -40 1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M18 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1070 0 0 {name=l77 lab=x}
C {lab_pin.sym} -20 1100 0 1 {name=l78 lab=dr}
C {lab_pin.sym} 20 1130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l80 lab=vss}
T {shunt, keeps dr 0.1 V to 0.25 V under x} -10 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1100 0 0 {name=M19 l=16u w=2u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 1070 0 0 {name=l81 lab=vddc}
C {lab_pin.sym} 240 1100 0 1 {name=l82 lab=pb}
C {lab_pin.sym} 280 1130 0 0 {name=l83 lab=x}
C {lab_pin.sym} 280 1100 0 0 {name=l84 lab=vddc}
T {feed, 14 units, 170 nA, reaches 100 nA of output at slow} 250 1145 0 0 0.2 0.2 {}
T {pmos bias and output diode} -40 1230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M20 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1290 0 0 {name=l85 lab=pbs}
C {lab_pin.sym} -20 1320 0 1 {name=l86 lab=iref}
C {lab_pin.sym} 20 1350 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 1320 0 0 {name=l88 lab=vss}
T {two units in series} -10 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=M21 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 1290 0 0 {name=l89 lab=pb}
C {lab_pin.sym} 240 1320 0 1 {name=l90 lab=iref}
C {lab_pin.sym} 280 1350 0 0 {name=l91 lab=pbs}
C {lab_pin.sym} 280 1320 0 0 {name=l92 lab=vss}
T {series unit} 250 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1320 0 0 {name=M22 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1290 0 0 {name=l93 lab=vddc}
C {lab_pin.sym} 500 1320 0 1 {name=l94 lab=pb}
C {lab_pin.sym} 540 1350 0 0 {name=l95 lab=pb}
C {lab_pin.sym} 540 1320 0 0 {name=l96 lab=vddc}
T {bias diode, 12 nA} 510 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1320 0 0 {name=M27 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 1290 0 0 {name=l113 lab=itune}
C {lab_pin.sym} 760 1320 0 1 {name=l114 lab=itune}
C {lab_pin.sym} 800 1350 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 800 1320 0 0 {name=l116 lab=vss}
T {tuned unit diode, pulls itune to vss in power-down} 770 1365 0 0 0.2 0.2 {}
T {floor: the output unit sits i1 r below a diode of 13 units, so it carries i1 exp(i1 r / n ut) / 13. The step follows rhigh as the replica's need does, and the fall of rhigh with temperature offsets the ptat rise of i1} -40 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=M28 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1510 0 0 {name=l125 lab=fb}
C {lab_pin.sym} -20 1540 0 1 {name=l126 lab=iref}
C {lab_pin.sym} 20 1570 0 0 {name=l127 lab=fs1}
C {lab_pin.sym} 20 1540 0 0 {name=l128 lab=vss}
T {i1, two stacks of two units, 22 nA at tt. A stack drifts less with the supply than one unit, and the floor amplifies that drift} -10 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1540 0 0 {name=M29 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 1510 0 0 {name=l129 lab=fs1}
C {lab_pin.sym} 240 1540 0 1 {name=l130 lab=iref}
C {lab_pin.sym} 280 1570 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 280 1540 0 0 {name=l132 lab=vss}
T {series unit} 250 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1540 0 0 {name=M30 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1510 0 0 {name=l133 lab=fb}
C {lab_pin.sym} 500 1540 0 1 {name=l134 lab=iref}
C {lab_pin.sym} 540 1570 0 0 {name=l135 lab=fs2}
C {lab_pin.sym} 540 1540 0 0 {name=l136 lab=vss}
T {second stack} 510 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1540 0 0 {name=M31 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 1510 0 0 {name=l137 lab=fs2}
C {lab_pin.sym} 760 1540 0 1 {name=l138 lab=iref}
C {lab_pin.sym} 800 1570 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 800 1540 0 0 {name=l140 lab=vss}
T {series unit} 770 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 1540 0 0 {name=R5 w=0.5e-6 l=99.4e-6 model=rhigh body=vss spiceprefix=X b=8 m=1}
C {lab_pin.sym} 1040 1510 0 0 {name=l141 lab=fa}
C {lab_pin.sym} 1040 1570 0 0 {name=l142 lab=fb}
T {about 2.9 Mohm, 63 mV at tt} 1030 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1540 0 0 {name=M32 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 1510 0 0 {name=l143 lab=vddc}
C {lab_pin.sym} 1280 1540 0 1 {name=l144 lab=fb}
C {lab_pin.sym} 1320 1570 0 0 {name=l145 lab=itune}
C {lab_pin.sym} 1320 1540 0 0 {name=l146 lab=vddc}
T {output unit, 14 nA at tt} 1290 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=M33 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1730 0 0 {name=l147 lab=vddc}
C {lab_pin.sym} -20 1760 0 1 {name=l148 lab=fa}
C {lab_pin.sym} 20 1790 0 0 {name=l149 lab=fa}
C {lab_pin.sym} 20 1760 0 0 {name=l150 lab=vddc}
T {diode, 13 units in weak inversion} -10 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1760 0 0 {name=M34 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 1730 0 0 {name=l151 lab=vddc}
C {lab_pin.sym} 240 1760 0 1 {name=l152 lab=fa}
C {lab_pin.sym} 280 1790 0 0 {name=l153 lab=fa}
C {lab_pin.sym} 280 1760 0 0 {name=l154 lab=vddc}
T {diode unit} 250 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1760 0 0 {name=M35 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1730 0 0 {name=l155 lab=vddc}
C {lab_pin.sym} 500 1760 0 1 {name=l156 lab=fa}
C {lab_pin.sym} 540 1790 0 0 {name=l157 lab=fa}
C {lab_pin.sym} 540 1760 0 0 {name=l158 lab=vddc}
T {diode unit} 510 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1760 0 0 {name=M36 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 1730 0 0 {name=l159 lab=vddc}
C {lab_pin.sym} 760 1760 0 1 {name=l160 lab=fa}
C {lab_pin.sym} 800 1790 0 0 {name=l161 lab=fa}
C {lab_pin.sym} 800 1760 0 0 {name=l162 lab=vddc}
T {diode unit} 770 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1760 0 0 {name=M37 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1730 0 0 {name=l163 lab=vddc}
C {lab_pin.sym} 1020 1760 0 1 {name=l164 lab=fa}
C {lab_pin.sym} 1060 1790 0 0 {name=l165 lab=fa}
C {lab_pin.sym} 1060 1760 0 0 {name=l166 lab=vddc}
T {diode unit} 1030 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1760 0 0 {name=M38 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 1730 0 0 {name=l167 lab=vddc}
C {lab_pin.sym} 1280 1760 0 1 {name=l168 lab=fa}
C {lab_pin.sym} 1320 1790 0 0 {name=l169 lab=fa}
C {lab_pin.sym} 1320 1760 0 0 {name=l170 lab=vddc}
T {diode unit} 1290 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=M39 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1950 0 0 {name=l171 lab=vddc}
C {lab_pin.sym} -20 1980 0 1 {name=l172 lab=fa}
C {lab_pin.sym} 20 2010 0 0 {name=l173 lab=fa}
C {lab_pin.sym} 20 1980 0 0 {name=l174 lab=vddc}
T {diode unit} -10 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1980 0 0 {name=M40 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 1950 0 0 {name=l175 lab=vddc}
C {lab_pin.sym} 240 1980 0 1 {name=l176 lab=fa}
C {lab_pin.sym} 280 2010 0 0 {name=l177 lab=fa}
C {lab_pin.sym} 280 1980 0 0 {name=l178 lab=vddc}
T {diode unit} 250 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1980 0 0 {name=M41 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1950 0 0 {name=l179 lab=vddc}
C {lab_pin.sym} 500 1980 0 1 {name=l180 lab=fa}
C {lab_pin.sym} 540 2010 0 0 {name=l181 lab=fa}
C {lab_pin.sym} 540 1980 0 0 {name=l182 lab=vddc}
T {diode unit} 510 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1980 0 0 {name=M42 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 1950 0 0 {name=l183 lab=vddc}
C {lab_pin.sym} 760 1980 0 1 {name=l184 lab=fa}
C {lab_pin.sym} 800 2010 0 0 {name=l185 lab=fa}
C {lab_pin.sym} 800 1980 0 0 {name=l186 lab=vddc}
T {diode unit} 770 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1980 0 0 {name=M43 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1950 0 0 {name=l187 lab=vddc}
C {lab_pin.sym} 1020 1980 0 1 {name=l188 lab=fa}
C {lab_pin.sym} 1060 2010 0 0 {name=l189 lab=fa}
C {lab_pin.sym} 1060 1980 0 0 {name=l190 lab=vddc}
T {diode unit} 1030 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1980 0 0 {name=M44 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 1950 0 0 {name=l191 lab=vddc}
C {lab_pin.sym} 1280 1980 0 1 {name=l192 lab=fa}
C {lab_pin.sym} 1320 2010 0 0 {name=l193 lab=fa}
C {lab_pin.sym} 1320 1980 0 0 {name=l194 lab=vddc}
T {diode unit} 1290 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M45 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2170 0 0 {name=l195 lab=vddc}
C {lab_pin.sym} -20 2200 0 1 {name=l196 lab=fa}
C {lab_pin.sym} 20 2230 0 0 {name=l197 lab=fa}
C {lab_pin.sym} 20 2200 0 0 {name=l198 lab=vddc}
T {diode unit} -10 2245 0 0 0.2 0.2 {}
T {wire loads} -40 2430 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2520 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2490 0 0 {name=l117 lab=itune}
C {lab_pin.sym} 0 2550 0 0 {name=l118 lab=vss}
T {runs to every ota tail} -10 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 2520 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 2490 0 0 {name=l119 lab=x}
C {lab_pin.sym} 260 2550 0 0 {name=l120 lab=vss}
T {local} 250 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 2520 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 2490 0 0 {name=l121 lab=vhold}
C {lab_pin.sym} 520 2550 0 0 {name=l122 lab=vss}
T {from the hold cell} 510 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 2520 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 2490 0 0 {name=l123 lab=iref}
C {lab_pin.sym} 780 2550 0 0 {name=l124 lab=vss}
T {from the bias cell} 770 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 2520 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 2490 0 0 {name=l199 lab=fa}
C {lab_pin.sym} 1040 2550 0 0 {name=l200 lab=vss}
T {diode row and resistor} 1030 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 2520 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 2490 0 0 {name=l201 lab=fb}
C {lab_pin.sym} 1300 2550 0 0 {name=l202 lab=vss}
T {local} 1290 2565 0 0 0.2 0.2 {}
