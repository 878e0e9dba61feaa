.include biquad.sp
.include replica.sp
.include core.sp
.include tune.sp
.include logic.sp

.subckt nonius vdd vddd vss inp inn outp outn vcm clk pd rst_n ready
xlogic clk rst_n pd en_bias en_filter en_loop sample transfer isolate preset ready ck ckb vddd vss logic
xbias en_bias iref vcm vrefp vrefn iloop vdd vss bias
xcore inp inn outp outn rinp rinn routp routn itune en_filter vcm vdd vss core
xtune ck ckb vrefp vrefn rinp rinn routp routn iref iloop itune en_loop en_filter sample transfer isolate preset vdd vss tune

* clock and control wiring across the block
xwck ck vss cparasitic c=30f
xwckb ckb vss cparasitic c=30f
.ends
