# Replica slower than the main after extraction

With the first track plan the extracted replica's f0 at a given tuning current was 0.9975 of the main's, against 1.0122 on the schematic without wire loads (core_ac bench at tt), so a lock would have put the main 1.5% above its schematic f0.

Cause: each net of the capacitor array ran in every gap that it needed, from its first unit to its trunk beside the array. A replica net carried about as much wiring as a main net while it has half the capacitance, so the wiring added 1.4% more to the replica's C1 and 1.6% more to its C2 than to the main's.

Fix: every gap between two rows of live units carries every net across the whole array, with tracks in proportion to the net's capacitance (2 for main C1, 4 for main C2, 1 for replica C1, 2 for replica C2), and the trunks of both sides sit within 15 um of the same distance from the array. A first cut of this plan put each pair of tracks between vss shields and added 12.8% to both C1 and 10% to both C2. With the meander rhigh of the note "Segmented rhigh slowed every simulation of the extracted core", that raised VHOLD at slow from 0.851 V to 1.043 V, 37 mV under the supply, because at slow the degenerated OTAs need far more current for a little more Gm. A vss shield beside every track and a vss track alone in the ring's outer gaps cut that to about 9.4% of C1 and 6.4% of C2. The extracted ratio is now 1.0093, 1.0131 and 1.0114 at tt, slow and fast against 1.0122, 1.0113 and 1.0147 on the schematic without wire loads, and VHOLD at slow is 0.920 V (core_ac bench, `signoff run signoff/core.toml` on commit ae60e41).
