* logic wrapper smoke test, ready after reset and after a power-down
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include spice/logic.sp
.include spice/sequencer_rtl.sp

.param vddd=1.2 period=200u

vddd vddd 0 {vddd}

* 5 kHz clock, rising edges at 0.1 ms + k 0.2 ms
vclk clk_source 0 pulse(0 {vddd} 0.1m 20n 20n {period / 2 - 20n} {period})
rclk clk_source clk 1k

* reset released and pd pulsed halfway between clock edges
vrst rst_source 0 pwl(0 0 0.35m 0 {0.35m + 20n} {vddd})
rrst rst_source rst_n 1k
vpd pd_source 0 pwl(0 0 14.75m 0 {14.75m + 20n} {vddd} 15.75m {vddd} {15.75m + 20n} 0)
rpd pd_source pd 1k

xdut clk rst_n pd en_bias en_filter en_loop sample transfer isolate preset ready ck ckb vddd 0 logic

* loads
cen_bias en_bias 0 100f
cen_filter en_filter 0 100f
cen_loop en_loop 0 100f
csample sample 0 100f
ctransfer transfer 0 100f
cisolate isolate 0 100f
cpreset preset 0 100f
cready ready 0 100f
cck ck 0 300f
cckb ckb 0 300f

.options method=gear reltol=1e-4
.csparam supply = {vddd}
.csparam period = {period}

.control
save clk rst_n pd en_bias ready sample transfer ck ckb xdut.copy_drive
* the step also caps the time step, so it is kept coarse and the edges are left to breakpoints
tran 10u 32m

let half = supply / 2
let low = supply / 10
let high = supply * 9 / 10
let t_reset = -1
let t_power = -1
let t_lock = -1
let t_pd = -1
let t_wake_power = -1
let t_wake = -1
let t_copy = -1
let t_copy_edge = -1
let t_resume = -1
let t_gate = -1
let t_transfer = -1
let t_sample_off = -1
let t_transfer_off = -1
let t_sample_again = -1
let ck_rise = -1
let ckb_fall = -1
meas tran t_reset when v(rst_n) = $&half rise = 1
meas tran t_power when v(en_bias) = $&half rise = 1
meas tran t_lock when v(ready) = $&half rise = 1
meas tran t_pd when v(pd) = $&half fall = 1
meas tran t_wake_power when v(en_bias) = $&half rise = 2
meas tran t_wake when v(ready) = $&half rise = 2
meas tran t_copy when v(xdut.copy_drive) = $&half rise = 1
let edge_from = t_copy - period / 2
meas tran t_copy_edge when v(clk) = $&half rise = 1 from = $&edge_from
meas tran t_resume when v(xdut.copy_drive) = $&half rise = 2
meas tran t_gate when v(sample) = $&half rise = 1
* transfer starts high, joined to c_hold, and falls when copy rises
meas tran t_transfer when v(transfer) = $&half rise = 1
meas tran t_sample_off when v(sample) = $&half fall = 1
meas tran t_transfer_off when v(transfer) = $&half fall = 2
meas tran t_sample_again when v(sample) = $&half rise = 2
meas tran ck_rise trig v(ck) val = $&low rise = 20 targ v(ck) val = $&high rise = 20
meas tran ckb_fall trig v(ckb) val = $&high fall = 20 targ v(ckb) val = $&low fall = 20

if t_reset < 0 or t_power < 0 or t_lock < 0 or t_pd < 0 or t_wake_power < 0 or t_wake < 0 or t_copy < 0 or t_copy_edge < 0 or t_resume < 0 or t_gate < 0 or t_transfer < 0 or t_sample_off < 0 or t_transfer_off < 0 or t_sample_again < 0 or ck_rise < 0 or ckb_fall < 0
  echo "error: a measurement found no edge"
  quit 1
end

* wake_cycles counts from the edge that powers the filters, one edge after the synchronised PD falls
let ready_lock_ms = (t_lock - t_reset) * 1e3
let lock_cycles = (t_lock - t_power) / period
let ready_wake_ms = (t_wake - t_pd) * 1e3
let wake_cycles = (t_wake - t_wake_power) / period
let wake_wait_cycles = (t_resume - t_wake_power) / period
let copy_delay_ns = (t_copy - t_copy_edge) * 1e9
let sample_gate_ns = (t_gate - t_copy_edge - period / 2) * 1e9
let transfer_gate_ns = (t_transfer - t_copy_edge - period) * 1e9
let gap_rise_ns = (t_transfer - t_sample_off) * 1e9
let gap_fall_ns = (t_sample_again - t_transfer_off) * 1e9
let ck_rise_ns = ck_rise * 1e9
let ckb_fall_ns = ckb_fall * 1e9
echo "ready_lock_ms = $&ready_lock_ms"
echo "lock_cycles = $&lock_cycles"
echo "ready_wake_ms = $&ready_wake_ms"
echo "wake_cycles = $&wake_cycles"
echo "wake_wait_cycles = $&wake_wait_cycles"
echo "copy_delay_ns = $&copy_delay_ns"
echo "sample_gate_ns = $&sample_gate_ns"
echo "transfer_gate_ns = $&transfer_gate_ns"
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "ck_rise_ns = $&ck_rise_ns"
echo "ckb_fall_ns = $&ckb_fall_ns"
rusage time
.endc

.end
