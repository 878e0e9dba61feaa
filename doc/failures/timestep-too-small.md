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
