v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -800 0 0 {name=p_iout lab=iout}
C {iopin.sym} -1200 -760 0 0 {name=p_vctrl lab=vctrl}
C {iopin.sym} -1200 -720 0 0 {name=p_vhold lab=vhold}
C {ipin.sym} -1200 -680 0 0 {name=p_sample lab=sample}
C {ipin.sym} -1200 -660 0 0 {name=p_transfer lab=transfer}
C {ipin.sym} -1200 -640 0 0 {name=p_isolate lab=isolate}
C {ipin.sym} -1200 -600 0 0 {name=p_preset lab=preset}
C {iopin.sym} -1200 -560 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1200 -520 0 0 {name=p_vss lab=vss}
T {control inverters} -900 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -750 0 0 {name=MIP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -880 -780 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -920 -750 0 0 {name=l2 sig_type=std_logic lab=isolate}
C {lab_pin.sym} -880 -720 0 0 {name=l3 sig_type=std_logic lab=isolateb}
C {lab_pin.sym} -880 -750 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {long, off at power-down} -855 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -600 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -880 -630 0 0 {name=l5 sig_type=std_logic lab=isolateb}
C {lab_pin.sym} -920 -600 0 0 {name=l6 sig_type=std_logic lab=isolate}
C {lab_pin.sym} -880 -570 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 -600 0 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum length leaks least} -855 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -400 0 0 {name=MCP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -880 -430 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -920 -400 0 0 {name=l10 sig_type=std_logic lab=sample}
C {lab_pin.sym} -880 -370 0 0 {name=l11 sig_type=std_logic lab=sampleb}
C {lab_pin.sym} -880 -400 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {long, low leakage when off} -855 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -250 0 0 {name=MCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -880 -280 0 0 {name=l13 sig_type=std_logic lab=sampleb}
C {lab_pin.sym} -920 -250 0 0 {name=l14 sig_type=std_logic lab=sample}
C {lab_pin.sym} -880 -220 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 -250 0 0 {name=l16 sig_type=std_logic lab=vss}
T {minimum length, 0.3 nA off at 70 C} -855 -270 0 0 0.2 0.2 {}
T {isolate switch} -400 -900 0 0 0.3 0.3 {}
T {when open, mn is held near vdd - vth and mp near vth by followers, so the devices next to vctrl
stay reverse biased and pass nothing from iout. the followers are reverse biased while the switch is closed,
so they add no error current to the loop. minimum-length nmos leak least in this kit at 70 C.} -400 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -750 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -780 0 0 {name=l17 sig_type=std_logic lab=iout}
C {lab_pin.sym} -420 -750 0 0 {name=l18 sig_type=std_logic lab=isolateb}
C {lab_pin.sym} -380 -720 0 0 {name=l19 sig_type=std_logic lab=mn}
C {lab_pin.sym} -380 -750 0 0 {name=l20 sig_type=std_logic lab=vss}
T {minimum length, low leakage} -355 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -600 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -630 0 0 {name=l21 sig_type=std_logic lab=mn}
C {lab_pin.sym} -420 -600 0 0 {name=l22 sig_type=std_logic lab=isolateb}
C {lab_pin.sym} -380 -570 0 0 {name=l23 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -380 -600 0 0 {name=l24 sig_type=std_logic lab=vss}
T {minimum size, 0.8 pA at 0.2 V and 70 C} -355 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -450 0 0 {name=MNU l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -480 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -450 0 0 {name=l26 sig_type=std_logic lab=isolate}
C {lab_pin.sym} -380 -420 0 0 {name=l27 sig_type=std_logic lab=mn}
C {lab_pin.sym} -380 -450 0 0 {name=l28 sig_type=std_logic lab=vss}
T {follower, holds mn near vdd - vth} -355 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -750 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -780 0 0 {name=l29 sig_type=std_logic lab=mp}
C {lab_pin.sym} -120 -750 0 0 {name=l30 sig_type=std_logic lab=isolate}
C {lab_pin.sym} -80 -720 0 0 {name=l31 sig_type=std_logic lab=iout}
C {lab_pin.sym} -80 -750 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {upper half of the range} -55 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -600 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -630 0 0 {name=l33 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -120 -600 0 0 {name=l34 sig_type=std_logic lab=isolate}
C {lab_pin.sym} -80 -570 0 0 {name=l35 sig_type=std_logic lab=mp}
C {lab_pin.sym} -80 -600 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {narrow, low drain leakage} -55 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -450 0 0 {name=MPD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -480 0 0 {name=l37 sig_type=std_logic lab=mp}
C {lab_pin.sym} -120 -450 0 0 {name=l38 sig_type=std_logic lab=isolateb}
C {lab_pin.sym} -80 -420 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -450 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {follower, holds mp near vth} -55 -470 0 0 0.2 0.2 {}
T {sample switch, c_int to c_t while clk is low} 300 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -750 0 0 {name=MCS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -780 0 0 {name=l41 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 280 -750 0 0 {name=l42 sig_type=std_logic lab=sample}
C {lab_pin.sym} 320 -720 0 0 {name=l43 sig_type=std_logic lab=vt}
C {lab_pin.sym} 320 -750 0 0 {name=l44 sig_type=std_logic lab=vss}
T {minimum length, low charge and leakage} 345 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MCS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -630 0 0 {name=l45 sig_type=std_logic lab=vt}
C {lab_pin.sym} 280 -600 0 0 {name=l46 sig_type=std_logic lab=sampleb}
C {lab_pin.sym} 320 -570 0 0 {name=l47 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 320 -600 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {settles to 0.1 mV in 35 us at slow} 345 -620 0 0 0.2 0.2 {}
T {preset} 700 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -750 0 0 {name=MR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -780 0 0 {name=l49 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 680 -750 0 0 {name=l50 sig_type=std_logic lab=preset}
C {lab_pin.sym} 720 -720 0 0 {name=l51 sig_type=std_logic lab=vpreset}
C {lab_pin.sym} 720 -750 0 0 {name=l52 sig_type=std_logic lab=vss}
T {minimum size, low leakage} 745 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=MR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -630 0 0 {name=l53 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 680 -600 0 0 {name=l54 sig_type=std_logic lab=preset}
C {lab_pin.sym} 720 -570 0 0 {name=l55 sig_type=std_logic lab=vpreset}
C {lab_pin.sym} 720 -600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {minimum size, low leakage} 745 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -450 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -480 0 0 {name=l57 sig_type=std_logic lab=mb}
C {lab_pin.sym} 680 -450 0 0 {name=l58 sig_type=std_logic lab=preset}
C {lab_pin.sym} 720 -420 0 0 {name=l59 sig_type=std_logic lab=mrs}
C {lab_pin.sym} 720 -450 0 0 {name=l60 sig_type=std_logic lab=vss}
T {foot of the divider, stacked pair, 80 pA off at 70 C} 745 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -330 0 0 {name=l61 sig_type=std_logic lab=mrs}
C {lab_pin.sym} 680 -300 0 0 {name=l62 sig_type=std_logic lab=preset}
C {lab_pin.sym} 720 -270 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -300 0 0 {name=l64 sig_type=std_logic lab=vss}
T {foot of the divider, stacked pair, 80 pA off at 70 C} 745 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=MRP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -180 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -150 0 0 {name=l66 sig_type=std_logic lab=preset}
C {lab_pin.sym} 720 -120 0 0 {name=l67 sig_type=std_logic lab=vpreset}
C {lab_pin.sym} 720 -150 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {holds vpreset at vdd while open} 745 -170 0 0 0.2 0.2 {}
T {c_int 48 pF, c_t 16 pF, c_hold 16 pF} 1200 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -750 0 0 {name=CI1 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -780 0 0 {name=l69 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1200 -720 0 0 {name=l70 sig_type=std_logic lab=vss}
T {unit, 8 pF} 1225 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -550 0 0 {name=CH1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -580 0 0 {name=l71 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1200 -520 0 0 {name=l72 sig_type=std_logic lab=vss}
T {unit, 4 pF} 1225 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -750 0 0 {name=CI2 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -780 0 0 {name=l73 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1400 -720 0 0 {name=l74 sig_type=std_logic lab=vss}
T {unit, 8 pF} 1425 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -550 0 0 {name=CH2 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -580 0 0 {name=l75 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1400 -520 0 0 {name=l76 sig_type=std_logic lab=vss}
T {unit, 4 pF} 1425 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -750 0 0 {name=CI3 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -780 0 0 {name=l77 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1600 -720 0 0 {name=l78 sig_type=std_logic lab=vss}
T {unit, 8 pF} 1625 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -550 0 0 {name=CH3 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -580 0 0 {name=l79 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1600 -520 0 0 {name=l80 sig_type=std_logic lab=vss}
T {unit, 4 pF} 1625 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -750 0 0 {name=CI4 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -780 0 0 {name=l81 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1800 -720 0 0 {name=l82 sig_type=std_logic lab=vss}
T {unit, 8 pF} 1825 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -550 0 0 {name=CH4 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -580 0 0 {name=l83 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1800 -520 0 0 {name=l84 sig_type=std_logic lab=vss}
T {unit, 4 pF} 1825 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -750 0 0 {name=CI5 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -780 0 0 {name=l85 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2000 -720 0 0 {name=l86 sig_type=std_logic lab=vss}
T {unit, 8 pF} 2025 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 -800 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2300 -830 0 0 {name=l89 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2300 -770 0 0 {name=l90 sig_type=std_logic lab=vss}
T {route to vtoi} 2325 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 -650 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2300 -680 0 0 {name=l91 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 2300 -620 0 0 {name=l92 sig_type=std_logic lab=vss}
T {route to vtoi} 2325 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 -500 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2300 -530 0 0 {name=l93 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2300 -470 0 0 {name=l94 sig_type=std_logic lab=vss}
T {route from loop_ota} 2325 -510 0 0 0.2 0.2 {}
T {preset reference} 700 100 0 0 0.3 0.3 {}
T {nine units above the tap, two below} 1200 150 0 0 0.2 0.2 {}
T {vpreset is 2/11 of vdd (0.20 V at slow, 0.24 V at fast), at least 0.2 V under every corner's lock point.
the divider draws current only while preset is high, and vpreset sits at vdd otherwise.} 700 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=MPP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 220 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 250 0 0 {name=l96 sig_type=std_logic lab=preset}
C {lab_pin.sym} 720 280 0 0 {name=l97 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 720 250 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {inverter} 745 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 370 0 0 {name=l99 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 680 400 0 0 {name=l100 sig_type=std_logic lab=preset}
C {lab_pin.sym} 720 430 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=l102 sig_type=std_logic lab=vss}
T {minimum length leaks least} 745 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 550 0 0 {name=MDT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 520 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 550 0 0 {name=l104 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 720 580 0 0 {name=l105 sig_type=std_logic lab=dt}
C {lab_pin.sym} 720 550 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {top of the divider, 20 kOhm against 3 MOhm} 745 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 250 0 0 {name=RT1 w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1200 220 0 0 {name=l107 sig_type=std_logic lab=dt}
C {lab_pin.sym} 1200 280 0 0 {name=l108 sig_type=std_logic lab=dv1}
T {unit, 330 kOhm at tt} 1225 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1350 250 0 0 {name=RT2 w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1350 220 0 0 {name=l109 sig_type=std_logic lab=dv1}
C {lab_pin.sym} 1350 280 0 0 {name=l110 sig_type=std_logic lab=dv2}
T {unit, 330 kOhm at tt} 1375 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 250 0 0 {name=RT3 w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1500 220 0 0 {name=l111 sig_type=std_logic lab=dv2}
C {lab_pin.sym} 1500 280 0 0 {name=l112 sig_type=std_logic lab=dv3}
T {unit, 330 kOhm at tt} 1525 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1650 250 0 0 {name=RT4 w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1650 220 0 0 {name=l113 sig_type=std_logic lab=dv3}
C {lab_pin.sym} 1650 280 0 0 {name=l114 sig_type=std_logic lab=dv4}
T {unit, 330 kOhm at tt} 1675 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 250 0 0 {name=RT5 w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1800 220 0 0 {name=l115 sig_type=std_logic lab=dv4}
C {lab_pin.sym} 1800 280 0 0 {name=l116 sig_type=std_logic lab=dv5}
T {unit, 330 kOhm at tt} 1825 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1950 250 0 0 {name=RT6 w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1950 220 0 0 {name=l117 sig_type=std_logic lab=dv5}
C {lab_pin.sym} 1950 280 0 0 {name=l118 sig_type=std_logic lab=dv6}
T {unit, 330 kOhm at tt} 1975 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 250 0 0 {name=RT7 w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 2100 220 0 0 {name=l119 sig_type=std_logic lab=dv6}
C {lab_pin.sym} 2100 280 0 0 {name=l120 sig_type=std_logic lab=dv7}
T {unit, 330 kOhm at tt} 2125 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2250 250 0 0 {name=RT8 w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 2250 220 0 0 {name=l121 sig_type=std_logic lab=dv7}
C {lab_pin.sym} 2250 280 0 0 {name=l122 sig_type=std_logic lab=dv8}
T {unit, 330 kOhm at tt} 2275 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 250 0 0 {name=RT9 w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 2400 220 0 0 {name=l123 sig_type=std_logic lab=dv8}
C {lab_pin.sym} 2400 280 0 0 {name=l124 sig_type=std_logic lab=vpreset}
T {unit, 330 kOhm at tt} 2425 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 550 0 0 {name=RB1 w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1200 520 0 0 {name=l125 sig_type=std_logic lab=vpreset}
C {lab_pin.sym} 1200 580 0 0 {name=l126 sig_type=std_logic lab=db}
T {unit, 330 kOhm at tt} 1225 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1350 550 0 0 {name=RB2 w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1350 520 0 0 {name=l127 sig_type=std_logic lab=db}
C {lab_pin.sym} 1350 580 0 0 {name=l128 sig_type=std_logic lab=mb}
T {unit, 330 kOhm at tt} 1375 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 -350 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2300 -380 0 0 {name=l129 sig_type=std_logic lab=vpreset}
C {lab_pin.sym} 2300 -320 0 0 {name=l130 sig_type=std_logic lab=vss}
T {route to the preset switches} 2325 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 -200 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2300 -230 0 0 {name=l131 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 2300 -170 0 0 {name=l132 sig_type=std_logic lab=vss}
T {inverter to the divider} 2325 -210 0 0 0.2 0.2 {}
T {transfer inverter} -900 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 0 0 0 {name=MTP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -880 -30 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -920 0 0 0 {name=l134 sig_type=std_logic lab=transfer}
C {lab_pin.sym} -880 30 0 0 {name=l135 sig_type=std_logic lab=transferb}
C {lab_pin.sym} -880 0 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {long, low leakage when off} -855 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 150 0 0 {name=MTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -880 120 0 0 {name=l137 sig_type=std_logic lab=transferb}
C {lab_pin.sym} -920 150 0 0 {name=l138 sig_type=std_logic lab=transfer}
C {lab_pin.sym} -880 180 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 150 0 0 {name=l140 sig_type=std_logic lab=vss}
T {minimum length, 0.3 nA off at 70 C} -855 130 0 0 0.2 0.2 {}
T {transfer switch, c_t to c_hold while clk is high} 300 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MTS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -130 0 0 {name=l141 sig_type=std_logic lab=vt}
C {lab_pin.sym} 280 -100 0 0 {name=l142 sig_type=std_logic lab=transfer}
C {lab_pin.sym} 320 -70 0 0 {name=l143 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 320 -100 0 0 {name=l144 sig_type=std_logic lab=vss}
T {minimum length, low charge and leakage} 345 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 50 0 0 {name=MTS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 20 0 0 {name=l145 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 280 50 0 0 {name=l146 sig_type=std_logic lab=transferb}
C {lab_pin.sym} 320 80 0 0 {name=l147 sig_type=std_logic lab=vt}
C {lab_pin.sym} 320 50 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {same as the sample switch} 345 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MR5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 670 0 0 {name=l149 sig_type=std_logic lab=vt}
C {lab_pin.sym} 680 700 0 0 {name=l150 sig_type=std_logic lab=preset}
C {lab_pin.sym} 720 730 0 0 {name=l151 sig_type=std_logic lab=vpreset}
C {lab_pin.sym} 720 700 0 0 {name=l152 sig_type=std_logic lab=vss}
T {c_t starts from vpreset too} 745 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 850 0 0 {name=MRT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 820 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 850 0 0 {name=l154 sig_type=std_logic lab=preset}
C {lab_pin.sym} 720 880 0 0 {name=l155 sig_type=std_logic lab=mrs}
C {lab_pin.sym} 720 850 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {holds mrs at vdd outside the preset} 745 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -350 0 0 {name=CT1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -380 0 0 {name=l157 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1200 -320 0 0 {name=l158 sig_type=std_logic lab=vss}
T {unit, 4 pF} 1225 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -350 0 0 {name=CT2 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -380 0 0 {name=l159 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1400 -320 0 0 {name=l160 sig_type=std_logic lab=vss}
T {unit, 4 pF} 1425 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -350 0 0 {name=CT3 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -380 0 0 {name=l161 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1600 -320 0 0 {name=l162 sig_type=std_logic lab=vss}
T {unit, 4 pF} 1625 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -350 0 0 {name=CT4 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -380 0 0 {name=l163 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1800 -320 0 0 {name=l164 sig_type=std_logic lab=vss}
T {unit, 4 pF} 1825 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 -50 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2300 -80 0 0 {name=l167 sig_type=std_logic lab=vt}
C {lab_pin.sym} 2300 -20 0 0 {name=l168 sig_type=std_logic lab=vss}
T {between the two switches} 2325 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -750 0 0 {name=CI6 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -780 0 0 {name=l169 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2200 -720 0 0 {name=l170 sig_type=std_logic lab=vss}
T {unit, 8 pF} 2225 -760 0 0 0.2 0.2 {}
T {c_int carries most of the 80 pF, because the 10 kHz ripple of vctrl falls with c_int alone
while the loop's crossover is set by the total. c_t and c_hold form the 32 pF hold outside the loop run.} 1200 -1000 0 0 0.2 0.2 {}
