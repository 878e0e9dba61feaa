* whole circuit locks, then 100 mVpp differential at 1 kHz through the main filter
.include spice/nonius.sp
.include spice/sequencer_rtl.sp
.include benches/whole_circuit.sp

* no power-down
vpd pd_source 0 0

* 25 mV peak on each side, so 100 mVpp differential
ecm drive 0 vcm 0 1
vtp drive tp sin(0 25m 1k 14m)
vtn drive tn sin(0 -25m 1k 14m)
rinp tp inp 10k
rinn tn inn 10k

.control
save v(outp) v(outn)
* 0.9 us, because ngspice stopped the slow run at 4.0 ms with a 1 us step limit; and a transient
* operating point in 50 ns steps, because on the drawn core the default 100 ns failed at tt and 10 ns at slow
optran 1 1 1 50n 10u 0
tran 1u 15.5m 0 0.9u
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt vout
.endc
.end
