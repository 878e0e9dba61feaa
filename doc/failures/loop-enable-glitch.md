# Loop enable moves the tuning current

Enabling the loop integrator pulled the filters' tuning current down by 29.7% at fast and 57.8% at tt for a few hundred microseconds, and the fall of its acquisition mode moved it by 8.4% and 8.2%. A wake-up enables the loop integrator while both filters already run from VHOLD, so the disturbance lands inside the wake row's first 2 ms.

Cause: the loop integrator took its bias from the bias cell's iref line, which also sets the V-to-I's mirrors. Its enable switch connected that line to about 10 pF of its own mirror gates, which were at ground, and its mode switches moved more gates on the same line.

Fix: the bias cell has a unit leg of its own for the loop integrator (iloop), which ends in a diode inside loop_ota and stays connected whenever the bias cell is on. The enable switch now joins that diode to the mirror gates, so the iref line never meets the loop integrator.

| Tuning current, largest move in the 1 ms after the event | tt | fast |
|---|---|---|
| loop enable, before (cells of commit 8c8e758) | 57.8% | 29.7% |
| end of acquisition, before | 8.2% | 8.4% |
| loop enable, after | 0.023% | 0.025% |

The tuning bench (benches/tuning.sp) runs the bias cell, the V-to-I, both filters and the loop integrator, and reads the current of a sense copy of one tail unit. The "before" figures come from the same bench adapted to the cells of commit 8c8e758 and run outside CI; the "after" figures from its first runs on the new cells, also outside CI. Both are schematic. CI prints itune_enable_pct at every corner.
