bias cell start-up from a fast and a slow supply ramp and from enable after power-down

.param tramp=1u follow=1 ten=1m

* supply and enable through source impedance
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 100
venable enable 0 pwl(0 0 {tramp} {vdd*follow} {tramp+ten} {vdd*follow} {tramp+ten+20n} {vdd})
renable enable en 1k

xbias en iref vcm vrefp vrefn iloop vdd 0 bias

* iref load, sixteen unit gates
xload1 vdd iref 0 0 sg13_lv_nmos w=4u l=16u ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* mirror leg held at the vds of the reference unit
xleg leg iref 0 0 sg13_lv_nmos w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
eleg legdrive 0 iref 0 1
vleg legdrive leg 0

.control
set num_threads=1
save v(vdd) v(en) i(vleg)

* fast ramp, slow ramp, enable after power-down
foreach case 1 2 3
  if $case = 1
    alterparam tramp=1u
    alterparam follow=1
    let tstop = 400u
  end
  if $case = 2
    alterparam tramp=10m
    alterparam follow=1
    let tstop = 10.4m
  end
  if $case = 3
    alterparam tramp=1u
    alterparam follow=0
    let tstop = 1.4m
  end
  reset
  tran 1u $&tstop uic

  * reference time: supply at 95% of its final value, or the enable edge
  let final = v(vdd)[length(v(vdd)) - 1]
  if $case = 3
    let above = v(en) ge 0.5 * final
  else
    let above = v(vdd) ge 0.95 * final
  end
  let tref = vecmin(time + (1 - above) * 1)

  * final current, mean over the last 50 us
  let window = time ge tstop - 50u
  let ifinal = mean(i(vleg) * window) / mean(window)

  * first sample after the last one outside 5% of the final current
  let outside = abs(i(vleg) - ifinal) gt 0.05 * abs(ifinal)
  let late = time ge tref
  let tlast = vecmax(outside * late * time)
  let start_us = 0
  if tlast > 0
    let tsettle = vecmin(time + (time le tlast) * 1)
    let start_us = 1e6 * (tsettle - tref)
  end

  * a cell that never started or settled somewhere odd is reported as a miss
  if tref > tstop - 100u
    let start_us = 99999
  end
  if abs(ifinal) < 10n
    let start_us = 99999
  end
  if abs(ifinal) > 40n
    let start_us = 99999
  end
  print start_us
  destroy all
end
.endc

.end
