v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 20 0 0 {name=p1 lab=inn}
C {iopin.sym} -200 40 0 0 {name=p2 lab=outp}
C {iopin.sym} -200 60 0 0 {name=p3 lab=outn}
C {ipin.sym} -200 80 0 0 {name=p4 lab=vcm}
C {opin.sym} -200 100 0 0 {name=p5 lab=ctl}
C {ipin.sym} -200 120 0 0 {name=p6 lab=itail}
C {ipin.sym} -200 140 0 0 {name=p7 lab=en}
C {iopin.sym} -200 160 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 180 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 70 0 0 {name=l10 lab=sense}
C {lab_pin.sym} -20 100 0 1 {name=l11 lab=inp}
C {lab_pin.sym} 20 130 0 0 {name=l12 lab=taila}
C {lab_pin.sym} 20 100 0 0 {name=l13 lab=vss}
T {differential-difference pairs} -10 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 70 0 0 {name=l14 lab=ctl}
C {lab_pin.sym} 240 100 0 1 {name=l15 lab=vcm}
C {lab_pin.sym} 280 130 0 0 {name=l16 lab=taila}
C {lab_pin.sym} 280 100 0 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 70 0 0 {name=l18 lab=sense}
C {lab_pin.sym} 500 100 0 1 {name=l19 lab=inn}
C {lab_pin.sym} 540 130 0 0 {name=l20 lab=tailb}
C {lab_pin.sym} 540 100 0 0 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 70 0 0 {name=l22 lab=ctl}
C {lab_pin.sym} 760 100 0 1 {name=l23 lab=vcm}
C {lab_pin.sym} 800 130 0 0 {name=l24 lab=tailb}
C {lab_pin.sym} 800 100 0 0 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=M5 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 70 0 0 {name=l26 lab=taila}
C {lab_pin.sym} 1020 100 0 1 {name=l27 lab=itail}
C {lab_pin.sym} 1060 130 0 0 {name=l28 lab=foot}
C {lab_pin.sym} 1060 100 0 0 {name=l29 lab=vss}
T {half tuned unit, tracks the otas} 1030 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M6 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 70 0 0 {name=l30 lab=tailb}
C {lab_pin.sym} 1280 100 0 1 {name=l31 lab=itail}
C {lab_pin.sym} 1320 130 0 0 {name=l32 lab=foot}
C {lab_pin.sym} 1320 100 0 0 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 0 {name=l34 lab=foot}
C {lab_pin.sym} -20 300 0 1 {name=l35 lab=en}
C {lab_pin.sym} 20 330 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l37 lab=vss}
T {footer, stops tail leakage when disabled} -10 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 300 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 330 0 0 {name=l38 lab=sense}
C {lab_pin.sym} 240 300 0 1 {name=l39 lab=sense}
C {lab_pin.sym} 280 270 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l41 lab=vdd}
T {dummy diode, balances the pairs} 250 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 330 0 0 {name=l42 lab=ctl}
C {lab_pin.sym} 500 300 0 1 {name=l43 lab=ctl}
C {lab_pin.sym} 540 270 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 540 300 0 0 {name=l45 lab=vdd}
T {small gates, ctl pole far above crossover} 510 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 300 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 330 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 760 300 0 1 {name=l47 lab=ctl}
C {lab_pin.sym} 800 270 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 800 300 0 0 {name=l49 lab=vdd}
T {correction, half unit at balance} 770 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 330 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 1020 300 0 1 {name=l51 lab=ctl}
C {lab_pin.sym} 1060 270 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1060 300 0 0 {name=l53 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M11 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 270 0 0 {name=l54 lab=sinkp}
C {lab_pin.sym} 1280 300 0 1 {name=l55 lab=itail}
C {lab_pin.sym} 1320 330 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1320 300 0 0 {name=l57 lab=vss}
T {fixed sink, cancels the correction} 1290 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M12 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 470 0 0 {name=l58 lab=sinkn}
C {lab_pin.sym} -20 500 0 1 {name=l59 lab=itail}
C {lab_pin.sym} 20 530 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l61 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 500 0 0 {name=M13 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 470 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 240 500 0 1 {name=l63 lab=vcas}
C {lab_pin.sym} 280 530 0 0 {name=l64 lab=sinkp}
C {lab_pin.sym} 280 500 0 0 {name=l65 lab=vss}
T {cascode keeps the node at high impedance} 250 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=M14 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 470 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 500 500 0 1 {name=l67 lab=vcas}
C {lab_pin.sym} 540 530 0 0 {name=l68 lab=sinkn}
C {lab_pin.sym} 540 500 0 0 {name=l69 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 500 0 0 {name=M15 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 530 0 0 {name=l70 lab=vcas}
C {lab_pin.sym} 760 500 0 1 {name=l71 lab=ctl}
C {lab_pin.sym} 800 470 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 800 500 0 0 {name=l73 lab=vdd}
T {cascode bias leg} 770 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 500 0 0 {name=M16 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 470 0 0 {name=l74 lab=vcas}
C {lab_pin.sym} 1020 500 0 1 {name=l75 lab=vcas}
C {lab_pin.sym} 1060 530 0 0 {name=l76 lab=stack}
C {lab_pin.sym} 1060 500 0 0 {name=l77 lab=vss}
T {stacked diodes} 1030 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=M17 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 470 0 0 {name=l78 lab=stack}
C {lab_pin.sym} 1280 500 0 1 {name=l79 lab=stack}
C {lab_pin.sym} 1320 530 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1320 500 0 0 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M18 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 730 0 0 {name=l82 lab=ctl}
C {lab_pin.sym} -20 700 0 1 {name=l83 lab=en}
C {lab_pin.sym} 20 670 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l85 lab=vdd}
T {off when disabled} -10 745 0 0 0.2 0.2 {}
