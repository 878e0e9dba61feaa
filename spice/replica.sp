.subckt replica_open inp inn outp outn xp xn itune en vcm sensexp sensexn senseop senseon vdd vss

* gm1 input
xg1 inp inn xp xn itune en vdd vss ota

* gm2 feedback, inverting
xg2 outn outp xp xn itune en vdd vss ota

* gmq damping, inverting
xgq xn xp xp xn itune en vdd vss ota

* gm3 output
xg3 xp xn outp outn itune en vdd vss ota

* c1, half of the main's in units 1.33% smaller, so the replica runs 1.35% faster
xc1_1 xp xn cap_cmim w=17.34u l=17.34u
xc1_2 xn xp cap_cmim w=17.34u l=17.34u
xc1_3 xp xn cap_cmim w=17.34u l=17.34u
xc1_4 xn xp cap_cmim w=17.34u l=17.34u
xc1_5 xp xn cap_cmim w=17.34u l=17.34u
xc1_6 xn xp cap_cmim w=17.34u l=17.34u
xc1_7 xp xn cap_cmim w=17.34u l=17.34u
xc1_8 xn xp cap_cmim w=17.34u l=17.34u
xc1_9 xp xn cap_cmim w=17.34u l=17.34u
xc1_10 xn xp cap_cmim w=17.34u l=17.34u

* c2 with the dummy load below and the loop pair's gates, 0.9867 of half the main's
xc2_1 outp outn cap_cmim w=17.59u l=17.59u
xc2_2 outn outp cap_cmim w=17.59u l=17.59u
xc2_3 outp outn cap_cmim w=17.59u l=17.59u
xc2_4 outn outp cap_cmim w=17.59u l=17.59u
xc2_5 outp outn cap_cmim w=17.59u l=17.59u
xc2_6 outn outp cap_cmim w=17.59u l=17.59u
xc2_7 outp outn cap_cmim w=17.59u l=17.59u
xc2_8 outn outp cap_cmim w=17.59u l=17.59u
xc2_9 outp outn cap_cmim w=17.59u l=17.59u
xc2_10 outn outp cap_cmim w=17.59u l=17.59u
xc2_11 outp outn cap_cmim w=17.59u l=17.59u
xc2_12 outn outp cap_cmim w=17.59u l=17.59u
xc2_13 outp outn cap_cmim w=17.59u l=17.59u
xc2_14 outn outp cap_cmim w=17.59u l=17.59u
xc2_15 outp outn cap_cmim w=17.59u l=17.59u
xc2_16 outn outp cap_cmim w=17.59u l=17.59u
xc2_17 outp outn cap_cmim w=17.59u l=17.59u
xc2_18 outn outp cap_cmim w=17.59u l=17.59u
xc2_19 outp outn cap_cmim w=17.59u l=17.59u

* dummy of half the adc load on each output
xdp1 outp vss cap_cmim w=17.59u l=17.59u
xdp2 outp vss cap_cmim w=17.59u l=17.59u
xdn1 outn vss cap_cmim w=17.59u l=17.59u
xdn2 outn vss cap_cmim w=17.59u l=17.59u

* common mode
xcmx sensexp sensexn xp xn vcm ctlx itune en vdd vss cmfb
xcmo senseop senseon outp outn vcm ctlo itune en vdd vss cmfb

.ends

.subckt replica inp inn outp outn itune en vcm vdd vss
xcore inp inn outp outn xp xn itune en vcm xp xn outp outn vdd vss replica_open
.ends
