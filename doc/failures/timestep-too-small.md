# Whole-circuit transients stop with "timestep too small"

The whole-circuit benches (lock, wake, hd3) stopped with "Timestep too small ... cause unrecorded" at a rising clock edge, at 1.4 ms (where the sequencer releases the preset) or at 4.0 ms to 6.2 ms, depending on the corner, the mismatch sample and small changes to the deck. With the options of the first landing (`reltol=1e-4 method=trap`, 5 us step limit) no lock at tt reached READY.

## Cause

Found in the third round below, with a diagnostic build of ngspice-45 from its source (imr/ngspice, tag ngspice-45) that printed every large Newton update; the build was used outside the project only.

1. A Newton iteration diverges at an ordinary step. In fast sample 9 (a screen seed, not a CI sample) the first one came at 1.42299 ms with a step of 0.63 us, while the loop integrator started: its folded-cascode nodes f2 and c2 moved to 1.9 V in the third iteration, fs2 and fh2 to 12 V and tail to -11 V in the sixth, e2 to -1e4 V in the eighth and iref to 6e9 V in the tenth. The kit's PSP and r3_cmc models have no voltage limiting ($limit appears in neither source), so nothing holds such an update back.
2. ngspice does not stop there: it raises any iteration limit below 100 to 100 (src/maths/ni/niiter.c), so the iterate grows until the models return NaN, in the eleventh iteration here. itl4=4 and itl4=6 changed nothing for that reason.
3. It then cuts the step by 8 and retries from the last iterate, not from the last accepted solution (src/spicelib/analysis/dctran.c). Every retry starts from NaN and fails at its first iteration, down to the minimum step: "timestep too small", with "cause unrecorded" because a NaN fails the convergence test without naming a node (src/maths/ni/niconv.c).

The same diagnostic build, changed to copy the last accepted solution back before each retry, ran fast sample 9 to its end (READY at 14.2 ms), and the three CI decks that stopped (tt samples 3 and 5, slow sample 8, options as in CI) to theirs, with f0 = 4914.35 Hz, 4999.29 Hz and 4967.41 Hz from the lock bench's post script; the same three decks also ran without cshunt (4910.23 Hz, 4995.40 Hz and 4964.56 Hz; the shunt moves f0 by 0.06% to 0.08% there). So the circuit has a solution through the points where these runs stopped; what stops them is ngspice's retry from a diverged iterate. Those f0 values come from a simulator that is not the project's and are no sign-off figures. Everything that helped before (a smaller step limit, cshunt, convabsstep) lowers the chance that one Newton iteration diverges; nothing available in the installed ngspice removes it. The vmax warnings of r3_cmc and the NaN at the first iteration of the operating point are the same divergence seen from inside the models, and the hypotheses about r3_cmc in the next section are superseded.

## What was found

The stop is a failed Newton iteration at the first step after the clock source's breakpoint, repeated for every smaller step down to the minimum step, so it is not a matter of the step size. The state at the breakpoint decides it, which is why it moves with any small change.

- `set ngdebug` showed that the DC operating point of the whole circuit, and of the ac bench, iterates into NaN before gmin stepping. A single OTA with resistive loads reproduces it; the same OTA with an ideal resistor in place of its rhigh degeneration does not, and neither does the rhigh with its body tied elsewhere or with another bend count. So the NaN follows the kit's r3_cmc model, whose velocity saturation is solved as a quartic with coefficients near 1e18. Forced bias sweeps of one rhigh found no NaN, so the bad points, if they are the cause, are isolated.
- The slow corner deck with every rhigh replaced by an ideal resistor of the same value ran past the stop (diagnosis only).
- XSPICE limits the change of a code model's analog input to 0.1 V per Newton iteration (`convabsstep`, default 0.1) and counts every limited input as non-convergence without naming a node. This applies to the adc_bridge inputs of the sequencer.

## What was tried

Each on the lock deck, one thread, to 6 ms or to the end (15.5 ms).

| Change from the first landing | tt | slow | fast | slow, sample 1 | fast, sample 4 |
|---|---|---|---|---|---|
| none | stops 4.0 ms | stops 1.4 ms | stops 1.4 ms | stops 1.4 ms | stops 1.4 ms |
| d_cosim output delay 1 us | | | | stops 1.4 ms | |
| step limit 1 us | runs | | | stops 4.6 ms | |
| step limit 1 us, d_cosim delay 1 us | runs | | | stops 4.6 ms | |
| convabsstep=10, 5 us step limit | stops 1.4 ms | stops 4.0 ms | stops 4.0 ms | stops 1.4 ms | stops 1.4 ms |
| step limit 1 us, convabsstep=10 | runs | stops 4.0 ms | stops 4.6 ms | runs | runs |
| the same with gear | runs | stops 4.0 ms | stops 4.0 ms | runs | runs |
| step limit 1 us, convabsstep=10, 1 pF on the clock, reset and PD pins | | stops 4.6 ms | runs | | |
| step limit 1 us, convabsstep=10, cshunt=20f | runs | runs | runs | runs | runs (and slow samples 7, fast sample 5) |
| step limit 1 us, convabsstep=10, cshunt=5f | | runs | runs | | |
| step limit 1 us, convabsstep=10, cshunt=1f | | runs | runs | runs | |

## Fix

Every simulation runs with `reltol=1e-4 method=trap convabsstep=10 cshunt=5f` (signoff/filter.toml), and every whole-circuit bench limits its step to 1 us. The 5 fF from each node to ground keeps a Newton step from running away on the high-impedance nodes around the OTA's degeneration resistor; it is below the estimated wire load of every signal net in the schematics. convabsstep=10 lifts XSPICE's input limiting, which only the sequencer's bridges see.

With the acquisition mode in the circuit, 1 fF was not enough: one tt, one slow and one fast mismatch sample of 24 stopped at 4.6 ms to 5.8 ms. On those three decks:

| Change | tt, sample 4 | slow, sample 1 | fast, sample 3 |
|---|---|---|---|
| cshunt=1f | stops 4.6 ms | stops 4.6 ms | stops 5.8 ms |
| cshunt=1f, the OTA's rhigh replaced by an ideal resistor (diagnosis only) | runs | | |
| cshunt=1f, every other rhigh replaced (diagnosis only) | stops 5.6 ms | | |
| cshunt=2f | runs | stops 5.2 ms | |
| cshunt=2f, gear | | runs | |
| cshunt=5f | runs | runs | runs |
| cshunt=5f, gear | runs | runs | stops 6.2 ms |

The stop follows the OTA's rhigh. While it happens, r3_cmc warns that the voltage from an internal node to its body exceeds vmax, which the kit leaves at its default of 9.9e9 V, so a Newton iterate of that node runs away. No setting tried is proof against it, so a stop in CI remains possible, and the occasional stop is counted with the mismatch row in the open items.

The short benches were run with and without the change at tt, slow and fast (schematic, `signoff sim` of each bench).

| Figure | Without | With cshunt=1f | With cshunt=5f | With cshunt=20f |
|---|---|---|---|---|
| ac: VHOLD for 5 kHz, tt / slow / fast | 0.6975 / 0.8501 / 0.4517 V | +0.3 / +0.4 / +0.6 mV | +1.7 / +2.0 / +2.8 mV | +6.8 / +8.1 mV / not run |
| ac: Q at tt | 0.70412 | 0.70411 | 0.70406 | 0.70389 |
| ac: noise at tt | 68.72 uVrms | 68.74 uVrms | 68.82 uVrms | 69.10 uVrms |
| cmfb: least phase margin, tt / slow / fast | 68.8 / 83.4 / 66.7 deg | 69.6 / 83.9 / 67.5 deg | 72.2 / 85.4 / 70.4 deg | 77.2 / 85.2 / 76.0 deg |
| startup: slowest, tt / slow / fast | 38.8 / 47.5 / 17.5 us | 39.9 / 48.6 / 19.4 us | 42.4 / 51.9 / 24.6 us | 47.3 / no settling / 31.7 us |

At 5 fF the short benches move by 0.2% to 0.5% of f0 in the ac bench's tuning point (tuned out by the loop in the whole circuit), by 3.4 to 3.7 degrees of CMFB margin, which flatters the least margin by that much, and by 3.6 us to 7.1 us of start-up. At 20 fF the start-up bench no longer settles at slow, so larger shunts change the circuit. The figures that CI reports are taken with 5 fF, and the CMFB margin and start-up without it are the first column here.

## Third round: no remedy found that removes the stop

With the options above, CI stopped three of the 24 mismatch locks (tt samples 3 and 5 at 4.0 ms, slow sample 8 at 6.2 ms). Every change below was tried on copies of those signoff run folders, one thread a run, outside CI; figures are from the schematic.

What the stop is: see the section on the cause above. Before the diagnostic build, the evidence was indirect: ngspice prints "cause unrecorded" when the failed iteration named no node, which a NaN in the solution gives (src/maths/ni/niconv.c); with `set ngdebug` the first Newton iteration of the operating point already shows "node vdd is nan", and those messages stop after ten, all used by the operating point. "Trouble with node vdd" in tt sample 5, a node held by 100 nF, points the same way. The step is cut by 8 down to the minimum and every attempt fails, so the failure does not depend on the step. The r3_cmc velocity-saturation quartic was evaluated in Python with forward derivatives over a terminal-to-body voltage of -1.5 V to 1.5 V for the OTA's resistor: value and derivative are smooth (dVsat/dV = -0.290), so the quartic is not the source in normal bias.

Numerical changes decide some decks and not others, and no change decides all of them. Several decks stop at the same instant under several changes: tt sample 3 at 4.0 ms under itl4, reltol, xtrtol, pivrel and the clock-edge and wire-load changes below, and fast sample 9 (seed 9, not a CI sample) at 1.42237 ms under KLU, pivrel and 1 fF probes on nodes away from the loop integrator. Any change to the netlist re-draws the mismatch of the devices after it and so changes which runs stop, not how many.

| Change from the options above | tt, sample 3 | tt, sample 5 | slow, sample 8 |
|---|---|---|---|
| none (as in CI) | stops 4.0 ms | stops 4.0 ms ("trouble with node vdd") | stops 6.2 ms |
| itl4=100 | stops 4.0 ms | stops 4.0 ms | stops 6.2 ms |
| reltol 1e-3 (the default) | stops 4.0 ms | runs | runs |
| reltol 1e-3, no cshunt | stops 1.45 ms | stops 1.45 ms | stops 6.2 ms |
| `set xtrtol=7` (XSPICE otherwise lowers trtol to 1) | stops 4.0 ms | runs | runs |
| `set xtrtol=7`, no cshunt | runs | runs | stops 4.0 ms |
| KLU in place of Sparse | runs | stops 4.0 ms | runs |
| pivrel=0.1 | stops 4.0 ms | runs | runs |
| supply decoupling 1 nF in place of 100 nF (bench) | runs | runs | stops 5.2 ms |
| no supply decoupling (bench) | stops 4.0 ms | runs | operating point fails |
| clock edges of 100 ns or of 5 ns in place of 20 ns (bench) | stops 4.0 ms | | |
| OTA source-node wire load 13 fF in place of 3 fF | stops 4.0 ms | | |
| 50 fF more on ck and ckb | runs | | |
| OTA degeneration drawn as two halves with an open centre tap (same circuit) | runs | runs | runs |
| OTA with one tail and half the degeneration on each side | runs | runs | runs |

The two OTA changes re-draw the mismatch. The split degeneration was then run on all 27 lock decks: tt sample 1 stopped at 0.6 ms ("trouble with node xdut.xtune.xhold.dv5", the preset divider) and fast sample 6 at 4.6 ms, so it moves the stops. The one-tail OTA (noise 63.1 uVrms against 68.8 uVrms at tt) leaves its tail 50 mV of drain-source voltage at slow (tail node at 1.030 V of 1.08 V) and gives Q = 0.394 there, so it was not kept.

Screens of whole lock runs to 15.5 ms at tt, slow and fast, with mismatch seeds 1 to 16 (seeds 9 to 16 are not CI samples; some screens were cut short once their answer was clear):

| Setting | Ran through | Stopped |
|---|---|---|
| options above, no cshunt, `set xtrtol=7` | 4 | 6 (four at fast at 1.42 ms, slow at 4.0 and 4.6 ms) |
| options above, `set xtrtol=7` | 16 | 4 (fast samples 8, 9, 15, slow sample 10) |
| the same with a tie on the two circuit nodes that float between two open switches (mgs in the loop integrator while acquiring, mrs at the foot of the hold cell's divider outside the preset) | 48 | 3 (fast samples 2 and 4, slow sample 2, all three CI samples) |

The ties were tried because a 1 fF probe on the loop integrator's mode-switch nodes (gx, mt, mgs) moved fast sample 9 past its stop, while the same probe on nodes elsewhere (the main filter's output, one OTA's sources, the loop's dnode and tail) did not. With the tie on mgs alone and cshunt 5f, the three CI decks and fast samples 8 and 9 and slow sample 10 (these three with `set xtrtol=7`) ran through, but fast sample 15 still stopped at 1.42 ms. With both ties and no cshunt, tt sample 3, fast sample 8 and slow sample 10 stopped (the other four of those seven runs were ended by hand before 15.5 ms). The ties lowered the share of stopped runs in these screens (3 of 51 against 4 of 20) but did not remove it, and they would stop as many CI samples as now, so they are not in the circuit.

Where the stops fall: at fast, about 20 us after the loop integrator is enabled at the end of the preset (1.42 ms), and at rising clock edges while acquire is high (4.0 ms to 6.2 ms). None fell in tracking (after 11 ms), nor in the wake and hd3 runs of CI. At the 1.42 ms stops the loop integrator is starting up: in fast sample 9 its internal nodes rose from near 0 V to about 0.5 V in the last 10 us before the stop, while the bias cell's cascode node fell from 0.65 V to 0.41 V. The loop's mirror gates (an estimated 10 pF or more with the acquisition units) connect to the bias cell's iref line at enable, which would explain the dip; the V-to-I takes its reference from the same line, so the tuning current is likely disturbed while it lasts (not measured). This happens before READY.

So the remedy of the second round stays, and the three stopped CI runs stay listed with the mismatch row, as a fault of the simulator ("tool:"), with the f0 of those three decks from the diagnostic build beside it. `set xtrtol=7` cuts a lock from about 330 s to about 250 s of CPU and gave f0 = 5006.37 Hz at fast against 5006.3 Hz in CI, but it does not lower the stop rate; it was left out of signoff/filter.toml then, came in later for cost, and went out again (section "Cost, and `set xtrtol=7`").

## With the two-phase hold

The circuit with the two-phase hold and the loop integrator at its full gain throughout still meets the stop. In the first CI run of commit f181544, ngspice stopped slow mismatch samples 3, 4 and 8 of the lock bench (at 15.0 ms, 12.8 ms and 9.6 ms) and the hd3 run at slow (at 4.0 ms); every other lock, wake and hd3 run reached its end. Copies of the stopped hd3 deck, run outside CI, reached 15.5 ms with a step limit of 0.9 us or 0.8 us (HD3 -71.22 dBc and -71.22 dBc) and stopped again at 4.0 ms with a print step of 2 us, so the hd3 deck limits its step to 0.9 us. The stopped lock samples stay with the mismatch row in the open items. The diagnostic ngspice build of the third round, which retried from the last accepted solution, was not on this machine and was not rebuilt, so those three samples have no figure from it.

## On the drawn core

With the whole-circuit benches on the extracted core, a first CI run of commit 56e0011 (cancelled once its hd3 result was known) stopped one lock (fast sample 8, at 4.5 ms, "cause unrecorded") and could not start the hd3 run at tt: its DC operating point failed gmin and source stepping, and the transient operating point that ngspice then tries, in its default 100 ns steps, stopped at the initial timepoint ("trouble with node xdut.xtune.xhold.dv1"). A transient operating point in 10 ns steps started tt but failed at slow (node dv2), and one in 50 ns steps over 10 us started both (`optran 1 1 1 50n 10u 0` in the hd3 deck, checked on copies of the two run folders outside CI). The fast run finds its DC operating point by gmin stepping, so the option leaves it as it was. In the CI run of 50f18ee the two changed runs ran to their end (-54.5 dBc at tt, -72.5 dBc at slow). The lock and wake decks keep the default, because their runs all started; a change there would move the stops to other runs.

## Wake-up from a rail

`make wake-rail` on commit d0bfc0d (extracted core, outside CI) stopped the wake-up from VSS at slow at 26.0 ms, 1.5 ms after PD fell, with "timestep too small ... cause unrecorded", while VHOLD was still at 0 V and the loop integrator was acquiring from the floor current; the other three cases ran to their end. A copy of the run folder with the step limit lowered from 1 us to 0.9 us ran to its end (READY at 39.6 ms, f0 4999.8 Hz), which shows that the circuit wakes from VSS at slow and that this stop is the simulator's, as in the sections above. The record keeps the failed run; the deck is unchanged, because the change was shown on this one deck only.

## Cost, and `set xtrtol=7`

With the power-gated sequencer's wrapper (the header, its decoupling and the output clamps at transistor level in every bench) and the floor referenced to rhigh, a lock took about 20.5 minutes of wall time in CI against 12 to 14 minutes before, and the whole of .ci/run would have taken about 100 minutes; the CI run of commit c6fc96d was stopped after its first locks for that reason. The first 4 ms of the tt lock deck, one thread each, on copies of that run's folder (outside CI):

| deck | CPU time |
|---|---|
| as in CI, commit c6fc96d | 7.1 min |
| header and its decoupling replaced by a short | 6.8 min |
| the V-to-I of commit 50f18ee | 6.7 min |
| no header, and buffers in place of the clamps, as in commit 50f18ee | 5.9 min |
| commit 50f18ee, whole deck | 4.7 min |
| KLU in place of Sparse | over 8.6 min (stopped) |
| `set xtrtol=7` | 5.1 min |

`set xtrtol=7` keeps XSPICE from lowering the truncation-error tolerance trtol from 7 to 1 in decks with code models, which only the benches with the RTL sequencer (lock, wake, hd3) have. It cut the CPU time of those first 4 ms by 29% and moved VHOLD by 3 uV at 4 ms (0.586545 V against 0.586542 V), so commit fbf7f70 put it in signoff/filter.toml. The third round above had found that it neither raises nor lowers the rate of stops. In the CI run of fbf7f70 it saved little on whole runs: the first eight locks took 19.5 to 22.4 minutes of wall time, eight runs on eight cores, against 20.5 and 20.7 minutes for the two that finished in the stopped run of c6fc96d. The first 4 ms hold the preset's end and the fastest part of the acquisition, where the truncation error sets the step; later the 1 us step limit sets it, and trtol does not matter there. The same CI run stopped all three wake runs (tt at 25.507 ms and slow at 25.415 ms, about 1 ms after the wake-up; fast at 15.105 ms, while the sequencer entered power-down) and one of 24 mismatch locks (slow sample 8 at 4.6 ms), while the wake-rail runs of commit d0bfc0d, without `set xtrtol=7`, had passed those instants at slow and fast. So `set xtrtol=7` was taken out of signoff/filter.toml again; the wake bench has not been rerun since, and CI stays over its 60 minutes (the locks take about 20.5 minutes each, eight on eight cores).
