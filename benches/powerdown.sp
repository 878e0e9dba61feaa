* whole circuit held in power-down, supply current of both supplies from a transient
.include spice/nonius.sp
.include build/gates/sequencer.spice
.include benches/whole_circuit.sp

* power-down from 300 us on; the clock keeps running, the worst case for the clock drivers
vpd pd_source 0 pwl(0 0 300u 0 300.02u {vddd})

ecm drive 0 vcm 0 1
rinp drive inp 10k
rinn drive inn 10k

.csparam supply = {vddd}

.control
save i(vsupply) i(vdigital) xdut.en_bias xdut.en_filter xdut.en_loop ready xdut.isolate

* 1 ns clock edges and a transient operating point in 10 ns steps, because with the sequencer's
* flip-flops at transistor level the 20 ns edges stopped the run at its first clock edge at tt,
* 2 ns edges stopped it at fast once the core was power-gated, and the default transient
* operating point failed at slow
alter @vclock[pulse] = [ 0 $&supply 0 1n 1n 99.999u 200u ]
optran 1 1 1 10n 10u 0
tran 2u 5m 0 2u

meas tran supply_a avg i(vsupply) from = 3m to = 5m
meas tran digital_a avg i(vdigital) from = 3m to = 5m
let idd_na = -(supply_a + digital_a) * 1e9
let analog_na = -supply_a * 1e9
let digital_na = -digital_a * 1e9

* the sequencer must be in power-down while the current is averaged, with c_int isolated, which
* tells that state from a reset
let bias_high = supply
let filter_high = supply
let loop_high = supply
let ready_high = supply
let isolate_low = 0
meas tran bias_high max v(xdut.en_bias) from = 3m to = 5m
meas tran filter_high max v(xdut.en_filter) from = 3m to = 5m
meas tran loop_high max v(xdut.en_loop) from = 3m to = 5m
meas tran ready_high max v(ready) from = 3m to = 5m
meas tran isolate_low min v(xdut.isolate) from = 3m to = 5m
let half = supply / 2
if bias_high < half and filter_high < half and loop_high < half and ready_high < half and isolate_low > half
  print idd_na analog_na digital_na
else
  echo "error: the sequencer is not in power-down from 3 ms to 5 ms"
end
.endc
.end
