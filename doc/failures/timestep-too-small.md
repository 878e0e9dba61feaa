# Whole-circuit transients stop with "timestep too small"

The whole-circuit benches (lock, wake, hd3) stopped with "Timestep too small ... cause unrecorded" at a rising clock edge, at 1.4 ms (where the sequencer releases the preset) or at 4.0 ms to 6.2 ms, depending on the corner, the mismatch sample and small changes to the deck. With the options of the first landing (`reltol=1e-4 method=trap`, 5 us step limit) no lock at tt reached READY.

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

Every simulation runs with `reltol=1e-4 method=trap convabsstep=10 cshunt=1f` (signoff/filter.toml), and every whole-circuit bench limits its step to 1 us. The 1 fF from each node to ground gives the models' internal nodes, which have no capacitance of their own, a place to put the charge of a Newton step; it is below every estimated wire load in the schematics. convabsstep=10 lifts XSPICE's input limiting, which only the sequencer's bridges see.

The short benches were run with and without the change at tt, slow and fast (schematic, `signoff sim` of each bench). Without cshunt and convabsstep the figures are those of the first column; the change moved them as follows.

| Figure | Without | With cshunt=1f | With cshunt=5f | With cshunt=20f |
|---|---|---|---|---|
| ac: VHOLD for 5 kHz, tt / slow / fast | 0.6975 / 0.8501 / 0.4517 V | +0.3 / +0.4 / +0.6 mV | +1.7 / +2.0 / +2.8 mV | +6.8 / +8.1 / not run |
| ac: Q at tt | 0.70412 | 0.70411 | 0.70406 | 0.70389 |
| ac: noise at tt | 68.72 uVrms | 68.74 uVrms | 68.82 uVrms | 69.10 uVrms |
| cmfb: least phase margin, tt / slow / fast | 68.8 / 83.4 / 66.7 deg | 69.6 / 83.9 / 67.5 deg | 72.2 / 85.4 / 70.4 deg | 77.2 / 85.2 / 76.0 deg |
| startup: slowest, tt / slow / fast | 38.8 / 47.5 / 17.5 us | 39.9 / 48.6 / 19.4 us | 42.4 / 51.9 / 24.6 us | 47.3 / no settling / 31.7 us |

cshunt=20f and 5f change the common-mode loops and the bias cell's start-up measurably (at 20f the start-up bench no longer settles at slow), so 1 fF is used. Its largest effect, 0.6 mV of VHOLD at fast, is 0.1% of f0 and is tuned out by the loop in the whole circuit. 
