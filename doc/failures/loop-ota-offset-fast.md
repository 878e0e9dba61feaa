# Uncommutated offset of the loop integrator

The fast mismatch samples locked from 4893.1 Hz to 5172.1 Hz while tt and slow stayed within 4923.6 Hz to 5058.6 Hz, and fast sample 5 was 0.4% above the specification's limit (CI run of 5673834, schematic).

Probing fast samples 3 and 5 (their CI decks rerun with the replica's nodes saved) showed the replica's output 87.3 degrees behind the clock, against 88.9 degrees at the fast corner without mismatch. Summing the odd harmonics of the replica's output against those of the clock left a residue of 0.33 mV at the loop pair's input, so the loop balanced a DC error of the integrator with a phase error of about 1.5 degrees, or 1.9% of f0. The rest of sample 5's error, about 1.1%, is the spread of the main filter against the replica.

A bench of the loop integrator alone at fast (inputs at VCM, a square of plus and minus 1 mV in phase with the clock for the gain, output held at 0.5 V, 16 seeds, outside CI) gave 845 pA (one sigma) of offset against a gain of 6.1 nA per mV, or 138 uV at the input. Leaving the mismatch in one group of devices at a time gave:

| devices with mismatch | offset, one sigma |
|---|---|
| pair, its cascodes and the folding sources | 0.6 pA |
| mirror devices (commutated by x2) | 28 pA |
| commutator switches | 9 pA |
| bias devices | 139 pA |
| boosters ma1 and ma2 | 303 pA |
| booster loads ml1 to ml4 | 272 pA |
| p cascodes mc1 and mc2 | 324 pA |

Cause: the boosters and the p cascodes sit outside both commutators. A booster's offset moves the mirror drain under it, and at fast the mirror drains sat at 0.13 V, only four thermal voltages, where the weak-inversion drain conductance is large. A p cascode's offset moves one side of the first commutator against the other, and the folding sources' drain conductance turns that into current. Both grow with the folding current, which the gain units raised about tenfold since the 83 pA measured in the tracking mode, so the earlier estimate of 0.08% of f0 per sigma was wrong.

Fix: ma1 and ma2 became 0.3u x 64u, which lifts the mirror drains to 0.23 V at fast and 0.30 V at slow, and mc1 and mc2 became 8u x 16u. The same bench gives 133 pA at fast, 99 pA at tt and 90 pA at slow (was 845 pA, 296 pA and 226 pA), with 6% less gain. Near the preset (output at 0.2 V) the integrator now only sources current, because the n cascodes leave saturation; it must only pull VCTRL up there, since every lock point is above 0.45 V.

With the fix, the lock bench (`signoff sim signoff/filter.toml lock --corner tt,slow,fast`, schematic, outside CI) gives 5002.0 Hz, 4989.4 Hz and 4987.9 Hz at tt, slow and fast, and the mismatch samples lie within 4935.1 Hz to 5050.4 Hz at tt, 4904.7 Hz to 5015.1 Hz at slow and 4892.7 Hz to 5046.6 Hz at fast. Fast sample 5 moved from 5172.1 Hz to 5046.6 Hz. ngspice stopped tt sample 7 at 2.7 ms and slow samples 2 and 6 at 4.0 ms and at the operating point, so 21 of 24 samples have figures.

On the drawn core (CI run of 50f18ee, extracted core, other blocks schematic) the corners lock at 5012.2 Hz, 4995.4 Hz and 4999.0 Hz, and the samples that ran lie within 4915.3 Hz to 5007.2 Hz at tt, 4892.3 Hz to 4974.2 Hz at slow and 4868.9 Hz to 5008.3 Hz at fast, where ngspice stopped sample 8 at 4.5 ms.
