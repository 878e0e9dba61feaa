.subckt tune ck ckb vrefp vrefn rinp rinn routp routn iref iloop itune en_loop en_filter sample transfer isolate preset vdd vss
xchopper ck ckb vrefp vrefn rinp rinn vdd vss chopper
* the replica output enters crossed: its product with the clock has a negative mean while the replica is slow
xloop routn routp ck ckb iout iloop en_loop vdd vss loop_ota
xhold iout vctrl vhold sample transfer isolate preset vdd vss hold
xvtoi vhold en_filter iref itune vdd vss vtoi

* wire loads
xwv vhold vss cparasitic c=20f
xwi itune vss cparasitic c=50f
xwr rinp vss cparasitic c=10f
xwn rinn vss cparasitic c=10f
.ends
