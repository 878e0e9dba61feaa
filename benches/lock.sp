* whole circuit locks from reset, then two test tones on the main filter give f0
.include spice/nonius.sp
.include spice/sequencer_rtl.sp
.include benches/whole_circuit.sp

.param tone_start=12m

* no power-down
vpd pd_source 0 0

* test tones of 10 mVpp and 12 mVpp differential around vcm
ecm drive 0 vcm 0 1
v4p drive t4p sin(0 2.5m 4k {tone_start})
v6p t4p t6p sin(0 3m 6k {tone_start})
v4n drive t4n sin(0 -2.5m 4k {tone_start})
v6n t4n t6n sin(0 -3m 6k {tone_start})
rinp t6p inp 10k
rinn t6n inn 10k

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.xtune.vhold) v(xdut.preset) v(ready) v(vdd_source) v(vddd_source) i(vsupply) i(vdigital)
tran 1u 15.5m 0 1u
meas tran ready_s when v(ready) = 0.5 rise = 1
let supply_w = -(i(vsupply) * v(vdd_source) + i(vdigital) * v(vddd_source))
meas tran power_w avg supply_w from = 14.5m to = 15.5m
let ready_ms = ready_s * 1e3
let power_uw = power_w * 1e6
print ready_ms power_uw
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vhold = v(xdut.xtune.vhold)
set wr_singlescale
set wr_vecnames
let preset = v(xdut.preset)
wrdata lock.txt vin vout vhold preset
.endc
.end
