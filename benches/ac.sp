* main filter with its bias, hold voltage searched for f0 = 5 kHz, then Q and output noise
.include spice/biquad.sp
.include spice/replica.sp
.include spice/core.sp

.param vset=0.5

vdd vdd 0 {vdd}
ven en 0 {vdd}

xbias en iref vcm vrefp vrefn iloop vdd 0 bias
vhold vhold 0 {vset}
xvtoi vhold en iref itune vdd 0 vtoi

* front end of 10 kohm per side at vcm, adc load of 2 pF per side
vinp sp vcm dc 0 ac 0.5
vinn sn vcm dc 0 ac -0.5
rsp sp inp 10k
rsn sn inn 10k

* main filter with the replica beside it on the same tuning line, replica inputs at vcm
xdut inp inn outp outn vcm vcm rop ron itune en vcm vdd 0 core
cadcp outp 0 2p
cadcn outn 0 2p

.control
let low = 0.0
let high = 1.1
repeat 16
  let middle = (low + high) / 2
  alter vhold dc = $&middle
  ac dec 20 100 100k
  let phase = 180 / pi * cph(v(outp) - v(outn))
  meas ac f_try when phase = -90
  set found = "$&f_try"
  setplot const
  destroy all
  if $found < 5000
    let low = middle
  else
    let high = middle
  end
end
let vhold_v = middle
print vhold_v

ac dec 100 10 100k
let gain = mag(v(outp) - v(outn))
let phase = 180 / pi * cph(v(outp) - v(outn))
meas ac f0_hz when phase = -90
meas ac q find gain at = f0_hz
meas ac dc_gain find gain at = 10

noise v(outp, outn) vinp dec 50 10 5k
setplot noise2
let noise_uvrms = onoise_total * 1e6
print noise_uvrms
.endc
.end
