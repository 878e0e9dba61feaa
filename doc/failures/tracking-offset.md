# Tracking mode locks above the acquisition point

With the two-phase hold in place, VHOLD still rose after acquire fell at 11 ms: by 2 mV at tt and 4.5 mV at fast, at about 1 mV/ms, and it was still rising at 15.5 ms. The same decks with the loop integrator kept in its acquisition mode to the end gave a flat VHOLD and a lower f0.

| Lock bench at 14.5 ms to 15.5 ms, schematic | slow | fast |
|---|---|---|
| tracking after 48 acquisition cycles: f0 | 4978.5 Hz | 5021.0 Hz |
| tracking: f0 drift between the last two windows | 0.10% | 0.057% |
| acquisition mode to the end: f0 | 4957.3 Hz | 4998.9 Hz |
| acquisition mode to the end: f0 drift | 0.004% | 0.00003% |

These were runs outside CI on the circuit with the two-phase hold and latches in the logic wrapper; the tt decks of both stopped at 5.8 ms (failure note "Whole-circuit transients stop with timestep too small").

Cause: the loop integrator has an output offset current that its commutators do not remove, and the loop balances it with a phase error of the replica. At the tracking transconductance (about one fifth of the acquisition one) the same current costs five times the f0. At the detector gain of the design review, 4.5 mV of VHOLD at fast is about 130 pA at the tracking transconductance, and 2 mV at tt about 30 pA; the rise with temperature points at leakage, but the source was not isolated. The tracking time constant, about 3 ms at fast and 13 ms at slow by the design review's estimate, also leaves too little of LOCK_CYCLES to reach the tracking point.

Fix: the tracking mode was dropped. The loop integrator's five-fold gain units are always on when it is enabled, the mode switches and the acquire output of the sequencer are gone, and ACQUIRE_CYCLES with them. The loop keeps the same lock point from the preset through READY and afterwards, and the integrator's offset costs a fifth of what it did. The supply power at tt rose from 3.34 uW to 4.00 uW (lock bench, schematic), against the specification's 6 uW.
