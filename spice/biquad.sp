.subckt biquad_open inp inn outp outn xp xn itune en vcm sensexp sensexn senseop senseon vdd vss

* gm1 input
xg1a inp inn xp xn itune en vdd vss ota
xg1b inp inn xp xn itune en vdd vss ota

* gm2 feedback, inverting
xg2a outn outp xp xn itune en vdd vss ota
xg2b outn outp xp xn itune en vdd vss ota

* gmq damping, inverting
xgqa xn xp xp xn itune en vdd vss ota
xgqb xn xp xp xn itune en vdd vss ota

* gm3 output
xg3a xp xn outp outn itune en vdd vss ota
xg3b xp xn outp outn itune en vdd vss ota

* c1, 10 pF of 0.5 pF units, plates alternated for balance
xc1_1 xp xn cap_cmim w=17.46u l=17.46u
xc1_2 xn xp cap_cmim w=17.46u l=17.46u
xc1_3 xp xn cap_cmim w=17.46u l=17.46u
xc1_4 xn xp cap_cmim w=17.46u l=17.46u
xc1_5 xp xn cap_cmim w=17.46u l=17.46u
xc1_6 xn xp cap_cmim w=17.46u l=17.46u
xc1_7 xp xn cap_cmim w=17.46u l=17.46u
xc1_8 xn xp cap_cmim w=17.46u l=17.46u
xc1_9 xp xn cap_cmim w=17.46u l=17.46u
xc1_10 xn xp cap_cmim w=17.46u l=17.46u
xc1_11 xp xn cap_cmim w=17.46u l=17.46u
xc1_12 xn xp cap_cmim w=17.46u l=17.46u
xc1_13 xp xn cap_cmim w=17.46u l=17.46u
xc1_14 xn xp cap_cmim w=17.46u l=17.46u
xc1_15 xp xn cap_cmim w=17.46u l=17.46u
xc1_16 xn xp cap_cmim w=17.46u l=17.46u
xc1_17 xp xn cap_cmim w=17.46u l=17.46u
xc1_18 xn xp cap_cmim w=17.46u l=17.46u
xc1_19 xp xn cap_cmim w=17.46u l=17.46u
xc1_20 xn xp cap_cmim w=17.46u l=17.46u

* c2, 19 pF; the load of 2 pF on each output makes up the last 1 pF
xc2_1 outp outn cap_cmim w=17.70u l=17.70u
xc2_2 outn outp cap_cmim w=17.70u l=17.70u
xc2_3 outp outn cap_cmim w=17.70u l=17.70u
xc2_4 outn outp cap_cmim w=17.70u l=17.70u
xc2_5 outp outn cap_cmim w=17.70u l=17.70u
xc2_6 outn outp cap_cmim w=17.70u l=17.70u
xc2_7 outp outn cap_cmim w=17.70u l=17.70u
xc2_8 outn outp cap_cmim w=17.70u l=17.70u
xc2_9 outp outn cap_cmim w=17.70u l=17.70u
xc2_10 outn outp cap_cmim w=17.70u l=17.70u
xc2_11 outp outn cap_cmim w=17.70u l=17.70u
xc2_12 outn outp cap_cmim w=17.70u l=17.70u
xc2_13 outp outn cap_cmim w=17.70u l=17.70u
xc2_14 outn outp cap_cmim w=17.70u l=17.70u
xc2_15 outp outn cap_cmim w=17.70u l=17.70u
xc2_16 outn outp cap_cmim w=17.70u l=17.70u
xc2_17 outp outn cap_cmim w=17.70u l=17.70u
xc2_18 outn outp cap_cmim w=17.70u l=17.70u
xc2_19 outp outn cap_cmim w=17.70u l=17.70u
xc2_20 outn outp cap_cmim w=17.70u l=17.70u
xc2_21 outp outn cap_cmim w=17.70u l=17.70u
xc2_22 outn outp cap_cmim w=17.70u l=17.70u
xc2_23 outp outn cap_cmim w=17.70u l=17.70u
xc2_24 outn outp cap_cmim w=17.70u l=17.70u
xc2_25 outp outn cap_cmim w=17.70u l=17.70u
xc2_26 outn outp cap_cmim w=17.70u l=17.70u
xc2_27 outp outn cap_cmim w=17.70u l=17.70u
xc2_28 outn outp cap_cmim w=17.70u l=17.70u
xc2_29 outp outn cap_cmim w=17.70u l=17.70u
xc2_30 outn outp cap_cmim w=17.70u l=17.70u
xc2_31 outp outn cap_cmim w=17.70u l=17.70u
xc2_32 outn outp cap_cmim w=17.70u l=17.70u
xc2_33 outp outn cap_cmim w=17.70u l=17.70u
xc2_34 outn outp cap_cmim w=17.70u l=17.70u
xc2_35 outp outn cap_cmim w=17.70u l=17.70u
xc2_36 outn outp cap_cmim w=17.70u l=17.70u
xc2_37 outp outn cap_cmim w=17.70u l=17.70u
xc2_38 outn outp cap_cmim w=17.70u l=17.70u

* common mode
xcmx sensexp sensexn xp xn vcm ctlx itune en vdd vss cmfb
xcmo senseop senseon outp outn vcm ctlo itune en vdd vss cmfb

.ends

.subckt biquad inp inn outp outn itune en vcm vdd vss
xcore inp inn outp outn xp xn itune en vcm xp xn outp outn vdd vss biquad_open
.ends
