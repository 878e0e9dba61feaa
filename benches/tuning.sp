* tuning current across the loop integrator's enable, filters running
.include spice/biquad.sp
.include spice/replica.sp
.include spice/core.sp

.param period=200u

* supply through its source impedance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
csupply vdd 0 100n

* bias and filters on at 10 us, loop enabled at 1 ms
venable enable_source 0 pwl(0 0 10u 0 10.02u {vdd})
renable enable_source en 1k
vloop loop_source 0 pwl(0 0 1m 0 1.00002m {vdd})
rloop loop_source en_loop 1k

* clock phases for the loop integrator's commutators
vck ck_source 0 pulse(0 {vdd} 0 20n 20n {period / 2 - 20n} {period})
rck ck_source ck 1k
vckb ckb_source 0 pulse({vdd} 0 0 20n 20n {period / 2 - 20n} {period})
rckb ckb_source ckb 1k

* blocks on the tuning line as in the product
xbias en iref vcm vrefp vrefn iloop vdd 0 bias
vhold vhold 0 {0.45 * vdd}
xvtoi vhold en iref itune vdd 0 vtoi
xcore vcm vcm outp outn vcm vcm routp routn itune en vcm vdd 0 core
cadcp outp 0 2p
cadcn outn 0 2p
xloop routn routp ck ckb iout iloop en_loop vdd 0 loop_ota

* the integrator output into a held level, so the loop integrator keeps its bias
rout iout vout 100k
vout vout 0 {0.45 * vdd}

* sense copy of one tail unit
xsense sense itune 0 0 sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsense sense_top sense 0
vsense_bias sense_top 0 {0.5 * vdd}

.control
save i(vsense) v(en_loop)
tran 1u 2.2m 0 1u
let itune = i(vsense)
let en_loop = v(en_loop)
set wr_singlescale
set wr_vecnames
wrdata tuning.txt itune en_loop
.endc
.end
