v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -1200 0 0 {name=p_inp lab=inp}
C {ipin.sym} -1400 -1160 0 0 {name=p_inn lab=inn}
C {ipin.sym} -1400 -1120 0 0 {name=p_ck lab=ck}
C {ipin.sym} -1400 -1080 0 0 {name=p_ckb lab=ckb}
C {opin.sym} -1400 -1040 0 0 {name=p_iout lab=iout}
C {ipin.sym} -1400 -1000 0 0 {name=p_iref lab=iref}
C {ipin.sym} -1400 -960 0 0 {name=p_en lab=en}
C {iopin.sym} -1400 -920 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1400 -880 0 0 {name=p_vss lab=vss}
T {enable} -1100 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -1150 0 0 {name=MEP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1080 -1180 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 -1150 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -1080 -1120 0 0 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1080 -1150 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {inverter} -1055 -1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -1000 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1080 -1030 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1120 -1000 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} -1080 -970 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 -1000 0 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum length leaks least} -1055 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -850 0 0 {name=MSW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1080 -880 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} -1120 -850 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} -1080 -820 0 0 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} -1080 -850 0 0 {name=l12 sig_type=std_logic lab=vss}
T {passes the reference gate} -1055 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -700 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1080 -730 0 0 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} -1120 -700 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1080 -670 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 -700 0 0 {name=l16 sig_type=std_logic lab=vss}
T {bias off, minimum length leaks least} -1055 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -550 0 0 {name=MUP1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1080 -580 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 -550 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} -1080 -520 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1080 -550 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {folding sources off, long for low leakage} -1055 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -400 0 0 {name=MUP2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1080 -430 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 -400 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} -1080 -370 0 0 {name=l23 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -1080 -400 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {p cascodes off, iout open} -1055 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -250 0 0 {name=MDN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1080 -280 0 0 {name=l25 sig_type=std_logic lab=gna}
C {lab_pin.sym} -1120 -250 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1080 -220 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 -250 0 0 {name=l28 sig_type=std_logic lab=vss}
T {n cascode off} -1055 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 50 0 0 {name=MDN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1080 20 0 0 {name=l29 sig_type=std_logic lab=gnb}
C {lab_pin.sym} -1120 50 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1080 80 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 50 0 0 {name=l32 sig_type=std_logic lab=vss}
T {n cascode off, iout open} -1055 30 0 0 0.2 0.2 {}
T {bias} -600 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -1150 0 0 {name=MB3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -1180 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -1150 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -580 -1120 0 0 {name=l35 sig_type=std_logic lab=sb2}
C {lab_pin.sym} -580 -1150 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {unit, stacked pair gives 10 nA} -555 -1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -1050 0 0 {name=MB4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -1080 0 0 {name=l37 sig_type=std_logic lab=sb2}
C {lab_pin.sym} -620 -1050 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -580 -1020 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -580 -1050 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {unit, stacked pair gives 10 nA} -555 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -950 0 0 {name=MS1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -980 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -620 -950 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} -580 -920 0 0 {name=l43 sig_type=std_logic lab=sw1}
C {lab_pin.sym} -580 -950 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {blocks the branch leakage at power-down} -555 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -850 0 0 {name=MB1 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -880 0 0 {name=l45 sig_type=std_logic lab=sw1}
C {lab_pin.sym} -620 -850 0 0 {name=l46 sig_type=std_logic lab=nb}
C {lab_pin.sym} -580 -820 0 0 {name=l47 sig_type=std_logic lab=sb1}
C {lab_pin.sym} -580 -850 0 0 {name=l48 sig_type=std_logic lab=vss}
T {unit, stacked pair gives 10 nA} -555 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -750 0 0 {name=MB2 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -780 0 0 {name=l49 sig_type=std_logic lab=sb1}
C {lab_pin.sym} -620 -750 0 0 {name=l50 sig_type=std_logic lab=nb}
C {lab_pin.sym} -580 -720 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 -750 0 0 {name=l52 sig_type=std_logic lab=vss}
T {unit, stacked pair gives 10 nA} -555 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -1150 0 0 {name=ML1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -1180 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -1150 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -280 -1120 0 0 {name=l55 sig_type=std_logic lab=sl1}
C {lab_pin.sym} -280 -1150 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {booster load, large for low offset} -255 -1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -1050 0 0 {name=ML2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -1080 0 0 {name=l57 sig_type=std_logic lab=sl1}
C {lab_pin.sym} -320 -1050 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -280 -1020 0 0 {name=l59 sig_type=std_logic lab=gna}
C {lab_pin.sym} -280 -1050 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {booster load, large for low offset} -255 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -850 0 0 {name=MA1 l=64u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -880 0 0 {name=l61 sig_type=std_logic lab=gna}
C {lab_pin.sym} -320 -850 0 0 {name=l62 sig_type=std_logic lab=e1}
C {lab_pin.sym} -280 -820 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -850 0 0 {name=l64 sig_type=std_logic lab=vss}
T {narrow and long, so the mirror drains sit at 0.23 V to 0.31 V, out of weak-inversion gds} -255 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -1150 0 0 {name=ML3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -1180 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -1150 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -80 -1120 0 0 {name=l67 sig_type=std_logic lab=sl2}
C {lab_pin.sym} -80 -1150 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {booster load, large for low offset} -55 -1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -1050 0 0 {name=ML4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -1080 0 0 {name=l69 sig_type=std_logic lab=sl2}
C {lab_pin.sym} -120 -1050 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -80 -1020 0 0 {name=l71 sig_type=std_logic lab=gnb}
C {lab_pin.sym} -80 -1050 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {booster load, large for low offset} -55 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -850 0 0 {name=MA2 l=64u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -880 0 0 {name=l73 sig_type=std_logic lab=gnb}
C {lab_pin.sym} -120 -850 0 0 {name=l74 sig_type=std_logic lab=e2}
C {lab_pin.sym} -80 -820 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -850 0 0 {name=l76 sig_type=std_logic lab=vss}
T {narrow and long, so the mirror drains sit at 0.23 V to 0.31 V, out of weak-inversion gds} -55 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1150 0 0 {name=MB10 l=30u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -1180 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -1150 0 0 {name=l78 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 -1120 0 0 {name=l79 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 -1150 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {dense, sets the folding nodes near vdd - 0.16 V} 45 -1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -950 0 0 {name=MS2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -980 0 0 {name=l81 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 -950 0 0 {name=l82 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -920 0 0 {name=l83 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 20 -950 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {blocks the branch leakage at power-down} 45 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -850 0 0 {name=MB8 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -880 0 0 {name=l85 sig_type=std_logic lab=sw2}
C {lab_pin.sym} -20 -850 0 0 {name=l86 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 -820 0 0 {name=l87 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 20 -850 0 0 {name=l88 sig_type=std_logic lab=vss}
T {unit, stacked pair gives 10 nA} 45 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -750 0 0 {name=MB9 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -780 0 0 {name=l89 sig_type=std_logic lab=sb4}
C {lab_pin.sym} -20 -750 0 0 {name=l90 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 -720 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -750 0 0 {name=l92 sig_type=std_logic lab=vss}
T {unit, stacked pair gives 10 nA} 45 -770 0 0 0.2 0.2 {}
T {loop pair} 400 -1300 0 0 0.3 0.3 {}
T {vkn rides on the tail, so the pair keeps
its drain voltage at every input level.} 1000 -1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1550 0 0 {name=MKB1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -1580 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -1550 0 0 {name=l94 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 -1520 0 0 {name=l95 sig_type=std_logic lab=skb1}
C {lab_pin.sym} 1020 -1550 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {stack of four, 5 nA} 1045 -1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1450 0 0 {name=MKB2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -1480 0 0 {name=l97 sig_type=std_logic lab=skb1}
C {lab_pin.sym} 980 -1450 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 -1420 0 0 {name=l99 sig_type=std_logic lab=skb2}
C {lab_pin.sym} 1020 -1450 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {stack of four, 5 nA} 1045 -1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1350 0 0 {name=MKB3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -1380 0 0 {name=l101 sig_type=std_logic lab=skb2}
C {lab_pin.sym} 980 -1350 0 0 {name=l102 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 -1320 0 0 {name=l103 sig_type=std_logic lab=skb3}
C {lab_pin.sym} 1020 -1350 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {stack of four, 5 nA} 1045 -1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1250 0 0 {name=MKB4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -1280 0 0 {name=l105 sig_type=std_logic lab=skb3}
C {lab_pin.sym} 980 -1250 0 0 {name=l106 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 -1220 0 0 {name=l107 sig_type=std_logic lab=vkn}
C {lab_pin.sym} 1020 -1250 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {stack of four, 5 nA} 1045 -1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1000 0 0 {name=MKD l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -1030 0 0 {name=l109 sig_type=std_logic lab=vkn}
C {lab_pin.sym} 980 -1000 0 0 {name=l110 sig_type=std_logic lab=vkn}
C {lab_pin.sym} 1020 -970 0 0 {name=l111 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 -1000 0 0 {name=l112 sig_type=std_logic lab=vss}
T {dense, sets the pair drain 0.08 V above the tail} 1045 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 200 0 0 {name=MDN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1080 170 0 0 {name=l113 sig_type=std_logic lab=vkn}
C {lab_pin.sym} -1120 200 0 0 {name=l114 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1080 230 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 200 0 0 {name=l116 sig_type=std_logic lab=vss}
T {pair cascodes off} -1055 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1050 0 0 {name=MK1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -1080 0 0 {name=l117 sig_type=std_logic lab=f1}
C {lab_pin.sym} 380 -1050 0 0 {name=l118 sig_type=std_logic lab=vkn}
C {lab_pin.sym} 420 -1020 0 0 {name=l119 sig_type=std_logic lab=k1}
C {lab_pin.sym} 420 -1050 0 0 {name=l120 sig_type=std_logic lab=vss}
T {cascode, keeps the pair off the folding node} 445 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -1050 0 0 {name=MK2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -1080 0 0 {name=l121 sig_type=std_logic lab=f2}
C {lab_pin.sym} 680 -1050 0 0 {name=l122 sig_type=std_logic lab=vkn}
C {lab_pin.sym} 720 -1020 0 0 {name=l123 sig_type=std_logic lab=k2}
C {lab_pin.sym} 720 -1050 0 0 {name=l124 sig_type=std_logic lab=vss}
T {cascode, keeps the pair off the folding node} 745 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -900 0 0 {name=MI1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -930 0 0 {name=l125 sig_type=std_logic lab=k1}
C {lab_pin.sym} 380 -900 0 0 {name=l126 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 -870 0 0 {name=l127 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -900 0 0 {name=l128 sig_type=std_logic lab=vss}
T {small pair, offset is chopped} 445 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -900 0 0 {name=MI2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -930 0 0 {name=l129 sig_type=std_logic lab=k2}
C {lab_pin.sym} 680 -900 0 0 {name=l130 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 -870 0 0 {name=l131 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 -900 0 0 {name=l132 sig_type=std_logic lab=vss}
T {small pair, offset is chopped} 745 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=MT1 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -730 0 0 {name=l133 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -700 0 0 {name=l134 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 -670 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -700 0 0 {name=l136 sig_type=std_logic lab=vss}
T {tail unit, 20 nA} 445 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -700 0 0 {name=MT2 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 -730 0 0 {name=l137 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 -700 0 0 {name=l138 sig_type=std_logic lab=nb}
C {lab_pin.sym} 680 -670 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -700 0 0 {name=l140 sig_type=std_logic lab=vss}
T {tail unit, 20 nA} 705 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -700 0 0 {name=MT3 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 -730 0 0 {name=l141 sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 -700 0 0 {name=l142 sig_type=std_logic lab=nb}
C {lab_pin.sym} 940 -670 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -700 0 0 {name=l144 sig_type=std_logic lab=vss}
T {tail unit, 20 nA} 965 -720 0 0 0.2 0.2 {}
T {folding sources} 400 -1700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1600 0 0 {name=MF11 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -1630 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -1600 0 0 {name=l146 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -1570 0 0 {name=l147 sig_type=std_logic lab=f1}
C {lab_pin.sym} 420 -1600 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {unit, 20 nA} 445 -1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -1600 0 0 {name=MF12 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 -1630 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -1600 0 0 {name=l150 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -1570 0 0 {name=l151 sig_type=std_logic lab=f1}
C {lab_pin.sym} 680 -1600 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {unit, 20 nA} 705 -1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -1600 0 0 {name=MF13 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 -1630 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -1600 0 0 {name=l154 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 -1570 0 0 {name=l155 sig_type=std_logic lab=fs1}
C {lab_pin.sym} 940 -1600 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {stacked pair, 10 nA} 965 -1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -1500 0 0 {name=MF14 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 -1530 0 0 {name=l157 sig_type=std_logic lab=fs1}
C {lab_pin.sym} 900 -1500 0 0 {name=l158 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 -1470 0 0 {name=l159 sig_type=std_logic lab=f1}
C {lab_pin.sym} 940 -1500 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {stacked pair, 10 nA} 965 -1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1350 0 0 {name=MF21 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -1380 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -1350 0 0 {name=l162 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -1320 0 0 {name=l163 sig_type=std_logic lab=f2}
C {lab_pin.sym} 420 -1350 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {unit, 20 nA} 445 -1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -1350 0 0 {name=MF22 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 -1380 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -1350 0 0 {name=l166 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -1320 0 0 {name=l167 sig_type=std_logic lab=f2}
C {lab_pin.sym} 680 -1350 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {unit, 20 nA} 705 -1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -1350 0 0 {name=MF23 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 -1380 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -1350 0 0 {name=l170 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 -1320 0 0 {name=l171 sig_type=std_logic lab=fs2}
C {lab_pin.sym} 940 -1350 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {stacked pair, 10 nA} 965 -1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -1250 0 0 {name=MF24 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 -1280 0 0 {name=l173 sig_type=std_logic lab=fs2}
C {lab_pin.sym} 900 -1250 0 0 {name=l174 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 -1220 0 0 {name=l175 sig_type=std_logic lab=f2}
C {lab_pin.sym} 940 -1250 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {stacked pair, 10 nA} 965 -1270 0 0 0.2 0.2 {}
T {output stage} 1400 -1700 0 0 0.3 0.3 {}
T {x1 follows the folding sources and x2 swaps the two mirror devices, so the offsets of the pair,
the folding sources and the mirror become square waves with no mean. ma1 and ma2 regulate the n cascodes,
because nmos early voltage at these currents is only a few volts.} 1400 -1900 0 0 0.2 0.2 {}
C {xschem/commutator.sym} 1500 -1500 0 0 {name=X1}
C {lab_pin.sym} 1400 -1560 0 0 {name=l177 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1400 -1520 0 0 {name=l178 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1400 -1480 0 0 {name=l179 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1400 -1440 0 0 {name=l180 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1600 -1520 0 0 {name=l181 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1600 -1480 0 0 {name=l182 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1500 -1620 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -1380 0 0 {name=l184 sig_type=std_logic lab=vss}
T {demodulates the pair currents} 1440 -1425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1200 0 0 {name=MC1 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -1230 0 0 {name=l185 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1380 -1200 0 0 {name=l186 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1420 -1170 0 0 {name=l187 sig_type=std_logic lab=dnode}
C {lab_pin.sym} 1420 -1200 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {large, its mismatch is not chopped} 1445 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1200 0 0 {name=MC2 l=16u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -1230 0 0 {name=l189 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1680 -1200 0 0 {name=l190 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1720 -1170 0 0 {name=l191 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1720 -1200 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {large, its mismatch is not chopped} 1745 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1000 0 0 {name=MC3 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -1030 0 0 {name=l193 sig_type=std_logic lab=dnode}
C {lab_pin.sym} 1380 -1000 0 0 {name=l194 sig_type=std_logic lab=gna}
C {lab_pin.sym} 1420 -970 0 0 {name=l195 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1420 -1000 0 0 {name=l196 sig_type=std_logic lab=vss}
T {regulated cascode} 1445 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -1000 0 0 {name=MC4 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -1030 0 0 {name=l197 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1680 -1000 0 0 {name=l198 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 1720 -970 0 0 {name=l199 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1720 -1000 0 0 {name=l200 sig_type=std_logic lab=vss}
T {regulated cascode} 1745 -1020 0 0 0.2 0.2 {}
C {xschem/commutator.sym} 1500 -700 0 0 {name=X2}
C {lab_pin.sym} 1400 -760 0 0 {name=l201 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1400 -720 0 0 {name=l202 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1400 -680 0 0 {name=l203 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1400 -640 0 0 {name=l204 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1600 -720 0 0 {name=l205 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1600 -680 0 0 {name=l206 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1500 -820 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -580 0 0 {name=l208 sig_type=std_logic lab=vss}
T {swaps the mirror devices each phase} 1440 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -500 0 0 {name=MM1 l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -530 0 0 {name=l209 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1980 -500 0 0 {name=l210 sig_type=std_logic lab=dnode}
C {lab_pin.sym} 2020 -470 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -500 0 0 {name=l212 sig_type=std_logic lab=vss}
T {mirror, dense for headroom, swapped so mismatch is chopped} 2045 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -500 0 0 {name=MM2 l=30u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 -530 0 0 {name=l213 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2280 -500 0 0 {name=l214 sig_type=std_logic lab=dnode}
C {lab_pin.sym} 2320 -470 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -500 0 0 {name=l216 sig_type=std_logic lab=vss}
T {mirror, dense for headroom, swapped so mismatch is chopped} 2345 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -1200 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 -1230 0 0 {name=l217 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2700 -1170 0 0 {name=l218 sig_type=std_logic lab=vss}
T {output route} 2725 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -1050 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 -1080 0 0 {name=l219 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2700 -1020 0 0 {name=l220 sig_type=std_logic lab=vss}
T {bias route} 2725 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -900 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 -930 0 0 {name=l221 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2700 -870 0 0 {name=l222 sig_type=std_logic lab=vss}
T {bias route} 2725 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -750 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 -780 0 0 {name=l223 sig_type=std_logic lab=dnode}
C {lab_pin.sym} 2700 -720 0 0 {name=l224 sig_type=std_logic lab=vss}
T {mirror gates} 2725 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -600 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 -630 0 0 {name=l225 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2700 -570 0 0 {name=l226 sig_type=std_logic lab=vss}
T {input route} 2725 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -450 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 -480 0 0 {name=l227 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2700 -420 0 0 {name=l228 sig_type=std_logic lab=vss}
T {input route} 2725 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -300 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 -330 0 0 {name=l229 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2700 -270 0 0 {name=l230 sig_type=std_logic lab=vss}
T {to commutator} 2725 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -150 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 -180 0 0 {name=l231 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2700 -120 0 0 {name=l232 sig_type=std_logic lab=vss}
T {to commutator} 2725 -160 0 0 0.2 0.2 {}
T {gain units} 3300 -1700 0 0 0.3 0.3 {}
T {five more units beside each unit of the tail, the folding sources and the mirror, and a fivefold pair
drain bias, so gm and the largest output current are about five times those of the base units. a lower-gain
mode for tracking was dropped, because its lock point sat 0.4% of f0 or more above this one at slow and fast} 3300 -1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -1250 0 0 {name=MTA l=16u w=4u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -1280 0 0 {name=l241 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3280 -1250 0 0 {name=l242 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3320 -1220 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 -1250 0 0 {name=l244 sig_type=std_logic lab=vss}
T {15 tail units, 300 nA} 3345 -1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -950 0 0 {name=MKA l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -980 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 -950 0 0 {name=l250 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3320 -920 0 0 {name=l251 sig_type=std_logic lab=vkn}
C {lab_pin.sym} 3320 -950 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {unit, 20 nA, keeps the pair drain 0.1 V above the tail} 3345 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -1550 0 0 {name=MFA1 l=4u w=1u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 -1580 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 -1550 0 0 {name=l258 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4020 -1520 0 0 {name=l259 sig_type=std_logic lab=f1}
C {lab_pin.sym} 4020 -1550 0 0 {name=l260 sig_type=std_logic lab=vdd}
T {12 units, 240 nA} 4045 -1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -1400 0 0 {name=MFH11 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 -1430 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 -1400 0 0 {name=l262 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4020 -1370 0 0 {name=l263 sig_type=std_logic lab=fh1}
C {lab_pin.sym} 4020 -1400 0 0 {name=l264 sig_type=std_logic lab=vdd}
T {stacked pair, 10 nA} 4045 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -1250 0 0 {name=MFH12 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 -1280 0 0 {name=l265 sig_type=std_logic lab=fh1}
C {lab_pin.sym} 3980 -1250 0 0 {name=l266 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4020 -1220 0 0 {name=l267 sig_type=std_logic lab=f1}
C {lab_pin.sym} 4020 -1250 0 0 {name=l268 sig_type=std_logic lab=vdd}
T {stacked pair, 10 nA} 4045 -1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -950 0 0 {name=MMA1 l=30u w=0.3u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 -980 0 0 {name=l273 sig_type=std_logic lab=g1}
C {lab_pin.sym} 3980 -950 0 0 {name=l274 sig_type=std_logic lab=dnode}
C {lab_pin.sym} 4020 -920 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 -950 0 0 {name=l276 sig_type=std_logic lab=vss}
T {five mirror units, same density as in tracking} 4045 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -1550 0 0 {name=MFA2 l=4u w=1u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4720 -1580 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4680 -1550 0 0 {name=l278 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4720 -1520 0 0 {name=l279 sig_type=std_logic lab=f2}
C {lab_pin.sym} 4720 -1550 0 0 {name=l280 sig_type=std_logic lab=vdd}
T {12 units, 240 nA} 4745 -1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -1400 0 0 {name=MFH21 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4720 -1430 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4680 -1400 0 0 {name=l282 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4720 -1370 0 0 {name=l283 sig_type=std_logic lab=fh2}
C {lab_pin.sym} 4720 -1400 0 0 {name=l284 sig_type=std_logic lab=vdd}
T {stacked pair, 10 nA} 4745 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -1250 0 0 {name=MFH22 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4720 -1280 0 0 {name=l285 sig_type=std_logic lab=fh2}
C {lab_pin.sym} 4680 -1250 0 0 {name=l286 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4720 -1220 0 0 {name=l287 sig_type=std_logic lab=f2}
C {lab_pin.sym} 4720 -1250 0 0 {name=l288 sig_type=std_logic lab=vdd}
T {stacked pair, 10 nA} 4745 -1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -950 0 0 {name=MMA2 l=30u w=0.3u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4720 -980 0 0 {name=l293 sig_type=std_logic lab=g2}
C {lab_pin.sym} 4680 -950 0 0 {name=l294 sig_type=std_logic lab=dnode}
C {lab_pin.sym} 4720 -920 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 -950 0 0 {name=l296 sig_type=std_logic lab=vss}
T {five mirror units, same density as in tracking} 4745 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -700 0 0 {name=MBD l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1380 -730 0 0 {name=l323 sig_type=std_logic lab=iref}
C {lab_pin.sym} -1420 -700 0 0 {name=l324 sig_type=std_logic lab=iref}
C {lab_pin.sym} -1380 -670 0 0 {name=l325 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 -700 0 0 {name=l326 sig_type=std_logic lab=vss}
T {ends the bias leg of its own, so enable never loads the shared iref line} -1355 -720 0 0 0.2 0.2 {}
