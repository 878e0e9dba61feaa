* whole circuit locks, then wakes from a power-down long enough for the held voltages to reach a rail
.include spice/nonius.sp
.include spice/sequencer_rtl.sp
.include benches/whole_circuit.sp

* 1 for the supply rail, 0 for ground
.param rail=0

* power-down from 14.5 ms to 24.501 ms. pd falls just after a falling clock edge, where the
* sequencer sees it a whole period later, the latest wake-up.
vpd pd_source 0 pwl(0 0 14.5m 0 14.50002m {vddd} 24.501m {vddd} 24.50102m 0)

* leakage of a long power-down, compressed into 8 ms: c_int, c_t and c_hold are pulled to the rail
* through 1 MOhm while the circuit sleeps, and left alone 1 ms before the wake-up
vleak leak_source 0 pwl(0 0 15.5m 0 15.50002m 1 23.5m 1 23.50002m 0)
vrail rail_node 0 {rail * vdd}
sleak_int xdut.xtune.vctrl rail_node leak_source 0 leak
sleak_transfer xdut.xtune.xhold.vt rail_node leak_source 0 leak
sleak_hold xdut.xtune.vhold rail_node leak_source 0 leak
.model leak sw vt=0.5 vh=0.1 ron=1meg roff=1e15

ecm drive 0 vcm 0 1
v4p drive t4p sin(0 2.5m 4k 13m)
v6p t4p t6p sin(0 3m 6k 13m)
v4n drive t4n sin(0 -2.5m 4k 13m)
v6n t4n t6n sin(0 -3m 6k 13m)
rinp t6p inp 10k
rinn t6n inn 10k

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.xtune.vhold) v(ready)
tran 1u 42m 0 1u
meas tran wake_ready_s when v(ready) = 0.5 rise = 2
let wake_ready_ms = (wake_ready_s - 24.501m) * 1e3
print wake_ready_ms
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vhold = v(xdut.xtune.vhold)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata wake_rail.txt vin vout vhold ready
.endc
.end
