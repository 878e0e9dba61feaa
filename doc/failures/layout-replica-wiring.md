# Replica slower than the main after extraction

With the first track plan the extracted replica's f0 at a given tuning current was 0.9975 of the main's, against 1.0122 on the schematic without wire loads (core_ac bench at tt), so a lock would have put the main 1.5% above its schematic f0.

Cause: each net of the capacitor array ran in every gap that it needed, from its first unit to its trunk beside the array. A replica net carried about as much wiring as a main net while it has half the capacitance, so the wiring added 1.4% more to the replica's C1 and 1.6% more to its C2 than to the main's.

Fix: every gap between two rows of live units carries every net across the whole array, with tracks in proportion to the net's capacitance (2 for main C1, 4 for main C2, 1 for replica C1, 2 for replica C2), and the trunks of both sides sit within 15 um of the same distance from the array. A first cut of this plan put each pair of tracks between vss shields and added 12.8% to both C1 and 10% to both C2. With the meander rhigh of the note "Segmented rhigh slowed every simulation of the extracted core", that raised VHOLD at slow from 0.851 V to 1.043 V, 37 mV under the supply, because at slow the degenerated OTAs need far more current for a little more Gm. A vss shield beside every track and a vss track alone in the ring's outer gaps cut that to about 9.4% of C1 and 6.4% of C2. The extracted ratio is now 1.0093, 1.0131 and 1.0114 at tt, slow and fast against 1.0122, 1.0113 and 1.0147 on the schematic without wire loads, and VHOLD at slow is 0.920 V (core_ac bench, `signoff run signoff/core.toml` on commit ae60e41).

The wiring that remains still raised the tuning current that 5 kHz needs. On the extracted core VHOLD for 5 kHz sat at 0.755 V, 0.918 V and 0.538 V at tt, slow and fast (0.698 V, 0.851 V and 0.454 V on the schematic), and a whole-circuit lock at slow locked at 4910.5 Hz, 1.8% low, because VCTRL near 0.92 V left the loop integrator's output too little headroom under the 1.08 V supply (lock bench, `signoff sim` on the extracted core, outside CI). The live units are therefore drawn smaller by the share that the wiring adds: main C1 units of 17.46 um, main C2 units of 17.70 um, replica C1 units of 17.34 um and replica C2 and load units of 17.59 um, on the unchanged 18.26 um pitch, and the schematic carries the same sizes. The extracted core then needs 0.708 V, 0.857 V and 0.477 V, with a replica-to-main ratio of 1.0104, 1.0100 and 1.0126 and Q of 0.704, 0.695 and 0.706 at tt, slow and fast (core_ac bench, `signoff run signoff/core.toml` on commit e2cfc4d).
