# VCTRL ripple shifts the lock in mismatch samples

With the two-phase hold first built as C_int 20 pF, C_T 20 pF and C_HOLD 40 pF, and the loop integrator at its full gain to the end, the three corners locked within 0.4% of 5 kHz, but the mismatch samples spread far wider than before: 4922 Hz to 5058 Hz at tt, 4735 Hz to 4993 Hz at slow and 4892 Hz to 5172 Hz at fast (lock bench, 8 samples a corner, runs outside CI, schematic). Slow samples 3 and 8 (4780 Hz and 4735 Hz) and fast sample 5 (5172 Hz) were outside the specification's 4850 Hz to 5150 Hz, and slow samples 4 and 7 stopped in ngspice.

In slow sample 8 the replica's output sat 93.0 degrees behind the clock and in sample 3 92.3 degrees, against about 89 degrees for a replica 1.33% above the clock, so the loop itself locked off its null. VCTRL there swung 174 mVpp to 181 mVpp each period, from VHOLD (0.795 V) up to 0.976 V, within about 0.1 V of the 1.08 V supply.

Cause: the ripple of VCTRL is the detector's current integrated on C_int alone during the high half of the clock, and at the full gain it was ten times that of the former tracking mode. Near the top of the swing the integrator's PMOS output side runs out of headroom at slow, and across the swing its output current depends on VCTRL, so the commutated current no longer has a zero mean and the loop balances the difference with a phase error; at the estimated detector gain, 4 degrees is about 2 nA of output current. This mechanism is inferred from the two probed samples and the supply headroom; the fast samples were not probed.

Fix: the same 80 pF, which sets the loop's crossover, is split as C_int 48 pF, C_T 16 pF and C_HOLD 16 pF, so the ripple falls by 2.4 times at the same crossover. The transfer's pole moves up to about 1 kHz, and C_T with C_HOLD form a 32 pF hold through the wake wait and power-down.

With the split, the slow corner's own lock moved from 4955.3 Hz to 4977.5 Hz and slow sample 3 from 4780.4 Hz to 4994.0 Hz (read over 13.5 ms to 14.5 ms, before ngspice stopped that run at 15.0 ms). The tt samples did not move (4923.6 Hz to 5058.6 Hz) and neither did the fast ones (4893.1 Hz to 5172.1 Hz, sample 5 still 0.4% above the limit), so the ripple was the cause at slow only. The fast spread came from the loop integrator's uncommutated boosters and p cascodes, and is fixed in failure note "Uncommutated offset of the loop integrator".
