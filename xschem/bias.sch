v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=en}
C {opin.sym} -200 20 0 0 {name=p1 lab=iref}
C {opin.sym} -200 40 0 0 {name=p2 lab=vcm}
C {opin.sym} -200 60 0 0 {name=p3 lab=vrefp}
C {opin.sym} -200 80 0 0 {name=p4 lab=vrefn}
C {opin.sym} -200 90 0 0 {name=p7 lab=iloop}
C {iopin.sym} -200 100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p6 lab=vss}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 1 {name=l14 lab=enb}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vddc}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {header, drop about 1 mV} 770 45 0 0 0.2 0.2 {}
T {self-biased core in weak inversion: ut ln 4 over an rppd resistor, whose small tc keeps the current within 30% at every corner where rhigh would spread it by a factor of 2.5; iref falls to vss through m5 in power-down} -40 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M5 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=iref}
C {lab_pin.sym} -20 220 0 1 {name=l18 lab=iref}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vss}
T {reference unit} -10 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=M6 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 190 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 240 220 0 1 {name=l22 lab=iref}
C {lab_pin.sym} 280 250 0 0 {name=l23 lab=ns}
C {lab_pin.sym} 280 220 0 0 {name=l24 lab=vss}
T {unit, four in parallel set n ut ln 4} 250 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M7 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 190 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 500 220 0 1 {name=l26 lab=iref}
C {lab_pin.sym} 540 250 0 0 {name=l27 lab=ns}
C {lab_pin.sym} 540 220 0 0 {name=l28 lab=vss}
T {unit} 510 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=M8 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 190 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 760 220 0 1 {name=l30 lab=iref}
C {lab_pin.sym} 800 250 0 0 {name=l31 lab=ns}
C {lab_pin.sym} 800 220 0 0 {name=l32 lab=vss}
T {unit} 770 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=M9 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 190 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 1020 220 0 1 {name=l34 lab=iref}
C {lab_pin.sym} 1060 250 0 0 {name=l35 lab=ns}
C {lab_pin.sym} 1060 220 0 0 {name=l36 lab=vss}
T {unit} 1030 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 220 0 0 {name=R1 w=0.5e-6 l=252e-6 model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1300 190 0 0 {name=l37 lab=ns}
C {lab_pin.sym} 1300 250 0 0 {name=l38 lab=vss}
T {about 2.5 Mohm, 19 nA at tt centres the corners} 1290 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M10 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 410 0 0 {name=l39 lab=vddc}
C {lab_pin.sym} -20 440 0 1 {name=l40 lab=pg}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=iref}
C {lab_pin.sym} 20 440 0 0 {name=l42 lab=vddc}
T {long for output resistance} -10 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M11 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 410 0 0 {name=l43 lab=vddc}
C {lab_pin.sym} 240 440 0 1 {name=l44 lab=pg}
C {lab_pin.sym} 280 470 0 0 {name=l45 lab=pg}
C {lab_pin.sym} 280 440 0 0 {name=l46 lab=vddc}
T {mirror diode} 250 485 0 0 0.2 0.2 {}
T {start-up: kick is low after power-up or power-down and rises once the core runs, so no current flows after the start} -40 570 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l47 lab=kick}
C {lab_pin.sym} 0 690 0 0 {name=l48 lab=vss}
T {75 fF, holds kick low through a supply ramp} -10 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=M12 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 630 0 0 {name=l49 lab=kick}
C {lab_pin.sym} 240 660 0 1 {name=l50 lab=en}
C {lab_pin.sym} 280 690 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 280 660 0 0 {name=l52 lab=kick}
T {rearms the kick in power-down, a pmos so that it does not leak once running} 250 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=M13 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 630 0 0 {name=l53 lab=vddc}
C {lab_pin.sym} 500 660 0 1 {name=l54 lab=pg}
C {lab_pin.sym} 540 690 0 0 {name=l55 lab=kick}
C {lab_pin.sym} 540 660 0 0 {name=l56 lab=vddc}
T {unit, raises kick once running} 510 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=M14 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 630 0 0 {name=l57 lab=vddc}
C {lab_pin.sym} 760 660 0 1 {name=l58 lab=kick}
C {lab_pin.sym} 800 690 0 0 {name=l59 lab=iref}
C {lab_pin.sym} 800 660 0 0 {name=l60 lab=vddc}
T {weak push into iref while kick is low, no overshoot} 770 705 0 0 0.2 0.2 {}
T {divider: the string alone would make vrefp - vrefn follow vdd by +-10%; three unit currents through its middle add an rhigh term that falls at fast and rises at slow} -40 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 850 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -20 880 0 1 {name=l62 lab=enb}
C {lab_pin.sym} 20 910 0 0 {name=l63 lab=top}
C {lab_pin.sym} 20 880 0 0 {name=l64 lab=vdd}
T {switch, drop under 1 mV} -10 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 880 0 0 {name=R2 w=0.5e-6 l=222e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 260 850 0 0 {name=l65 lab=top}
C {lab_pin.sym} 260 910 0 0 {name=l66 lab=vrefp}
T {6.7 Mohm, vcm at 0.45 vdd for pair headroom at slow} 250 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 880 0 0 {name=R3 w=0.5e-6 l=20.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 850 0 0 {name=l67 lab=vrefp}
C {lab_pin.sym} 520 910 0 0 {name=l68 lab=vcm}
T {10 mV step} 510 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 880 0 0 {name=R4 w=0.5e-6 l=20.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 850 0 0 {name=l69 lab=vcm}
C {lab_pin.sym} 780 910 0 0 {name=l70 lab=vrefn}
T {10 mV step} 770 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 880 0 0 {name=R5 w=0.5e-6 l=178e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1040 850 0 0 {name=l71 lab=vrefn}
C {lab_pin.sym} 1040 910 0 0 {name=l72 lab=vss}
T {5.4 Mohm} 1030 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 880 0 0 {name=M16 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 850 0 0 {name=l73 lab=vddc}
C {lab_pin.sym} 1280 880 0 1 {name=l74 lab=pg}
C {lab_pin.sym} 1320 910 0 0 {name=l75 lab=vrefp}
C {lab_pin.sym} 1320 880 0 0 {name=l76 lab=vddc}
T {unit into vrefp} 1290 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M17 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1070 0 0 {name=l77 lab=vddc}
C {lab_pin.sym} -20 1100 0 1 {name=l78 lab=pg}
C {lab_pin.sym} 20 1130 0 0 {name=l79 lab=vrefp}
C {lab_pin.sym} 20 1100 0 0 {name=l80 lab=vddc}
T {unit} -10 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1100 0 0 {name=M18 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 1070 0 0 {name=l81 lab=vddc}
C {lab_pin.sym} 240 1100 0 1 {name=l82 lab=pg}
C {lab_pin.sym} 280 1130 0 0 {name=l83 lab=vrefp}
C {lab_pin.sym} 280 1100 0 0 {name=l84 lab=vddc}
T {unit} 250 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=M19 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1070 0 0 {name=l85 lab=sink0}
C {lab_pin.sym} 500 1100 0 1 {name=l86 lab=iref}
C {lab_pin.sym} 540 1130 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 540 1100 0 0 {name=l88 lab=vss}
T {unit out of vrefn} 510 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=M20 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 1070 0 0 {name=l89 lab=vrefn}
C {lab_pin.sym} 760 1100 0 1 {name=l90 lab=vcasc}
C {lab_pin.sym} 800 1130 0 0 {name=l91 lab=sink0}
C {lab_pin.sym} 800 1100 0 0 {name=l92 lab=vss}
T {cascode, holds the unit at the vds of m5} 770 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=M21 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1070 0 0 {name=l93 lab=sink1}
C {lab_pin.sym} 1020 1100 0 1 {name=l94 lab=iref}
C {lab_pin.sym} 1060 1130 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1060 1100 0 0 {name=l96 lab=vss}
T {unit} 1030 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=M22 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 1070 0 0 {name=l97 lab=vrefn}
C {lab_pin.sym} 1280 1100 0 1 {name=l98 lab=vcasc}
C {lab_pin.sym} 1320 1130 0 0 {name=l99 lab=sink1}
C {lab_pin.sym} 1320 1100 0 0 {name=l100 lab=vss}
T {cascode} 1290 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M23 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1290 0 0 {name=l101 lab=sink2}
C {lab_pin.sym} -20 1320 0 1 {name=l102 lab=iref}
C {lab_pin.sym} 20 1350 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 1320 0 0 {name=l104 lab=vss}
T {unit} -10 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=M24 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 1290 0 0 {name=l105 lab=vrefn}
C {lab_pin.sym} 240 1320 0 1 {name=l106 lab=vcasc}
C {lab_pin.sym} 280 1350 0 0 {name=l107 lab=sink2}
C {lab_pin.sym} 280 1320 0 0 {name=l108 lab=vss}
T {cascode} 250 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1320 0 0 {name=M25 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1290 0 0 {name=l109 lab=vddc}
C {lab_pin.sym} 500 1320 0 1 {name=l110 lab=pg}
C {lab_pin.sym} 540 1350 0 0 {name=l111 lab=vcasc}
C {lab_pin.sym} 540 1320 0 0 {name=l112 lab=vddc}
T {unit feeding the cascode bias} 510 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1320 0 0 {name=M26 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 1290 0 0 {name=l113 lab=vcasc}
C {lab_pin.sym} 760 1320 0 1 {name=l114 lab=vcasc}
C {lab_pin.sym} 800 1350 0 0 {name=l115 lab=casx}
C {lab_pin.sym} 800 1320 0 0 {name=l116 lab=vss}
T {same as the cascodes} 770 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1320 0 0 {name=M27 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1290 0 0 {name=l117 lab=casx}
C {lab_pin.sym} 1020 1320 0 1 {name=l118 lab=iref}
C {lab_pin.sym} 1060 1350 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1060 1320 0 0 {name=l120 lab=vss}
T {forced to the m5 current, so casx sits at the vds of m5} 1030 1365 0 0 0.2 0.2 {}
T {decoupling, the chopper switches draw their charge here} -40 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1540 0 0 {name=C2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 0 {name=l121 lab=vrefp}
C {lab_pin.sym} 0 1570 0 0 {name=l122 lab=vss}
T {2.4 pF} -10 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1540 0 0 {name=C3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1510 0 0 {name=l123 lab=vcm}
C {lab_pin.sym} 260 1570 0 0 {name=l124 lab=vss}
T {2.4 pF} 250 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1540 0 0 {name=C4 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1510 0 0 {name=l125 lab=vrefn}
C {lab_pin.sym} 520 1570 0 0 {name=l126 lab=vss}
T {2.4 pF} 510 1585 0 0 0.2 0.2 {}
T {wire loads} -40 1670 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1760 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l127 lab=iref}
C {lab_pin.sym} 0 1790 0 0 {name=l128 lab=vss}
T {runs to every mirror} -10 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1760 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 1730 0 0 {name=l129 lab=vcm}
C {lab_pin.sym} 260 1790 0 0 {name=l130 lab=vss}
T {runs to every cmfb} 250 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1760 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 1730 0 0 {name=l131 lab=vrefp}
C {lab_pin.sym} 520 1790 0 0 {name=l132 lab=vss}
T {runs to the chopper} 510 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 1760 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 1730 0 0 {name=l133 lab=vrefn}
C {lab_pin.sym} 780 1790 0 0 {name=l134 lab=vss}
T {runs to the chopper} 770 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1760 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 1730 0 0 {name=l135 lab=pg}
C {lab_pin.sym} 1040 1790 0 0 {name=l136 lab=vss}
T {local} 1030 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1760 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 1730 0 0 {name=l137 lab=kick}
C {lab_pin.sym} 1300 1790 0 0 {name=l138 lab=vss}
T {local} 1290 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1980 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1950 0 0 {name=l139 lab=vddc}
C {lab_pin.sym} 0 2010 0 0 {name=l140 lab=vss}
T {switched rail} -10 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 440 0 0 {name=M28 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 410 0 0 {name=l141 sig_type=std_logic lab=vddc}
C {lab_pin.sym} 1280 440 0 0 {name=l142 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 470 0 0 {name=l143 sig_type=std_logic lab=iloop}
C {lab_pin.sym} 1320 440 0 0 {name=l144 sig_type=std_logic lab=vddc}
T {unit leg of its own for the loop integrator} 1345 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1950 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 1920 0 0 {name=l145 sig_type=std_logic lab=iloop}
C {lab_pin.sym} 1300 1980 0 0 {name=l146 sig_type=std_logic lab=vss}
T {route to loop_ota} 1325 1940 0 0 0.2 0.2 {}
