.subckt tune ck ckb vrefp vrefn rinp rinn routp routn iref itune en_loop acquire en_filter copy isolate preset vdd vss
xchopper ck ckb vrefp vrefn rinp rinn vdd vss chopper
* the replica output enters crossed: its product with the clock has a negative mean while the replica is slow
xloop routn routp ck ckb iloop iref en_loop acquire vdd vss loop_ota
xhold iloop vctrl vhold copy isolate preset vdd vss hold
xvtoi vhold en_filter iref itune vdd vss vtoi

* wire loads
xwv vhold vss cparasitic c=20f
xwi itune vss cparasitic c=50f
xwr rinp vss cparasitic c=10f
xwn rinn vss cparasitic c=10f
.ends
