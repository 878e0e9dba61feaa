# Segmented rhigh slowed every simulation of the extracted core

The first drawn OTA built its 1.37 mm rhigh from 16 separate straight resistors joined by metal1. The core_ac bench then took 390 s for its three corners in `signoff run signoff/core.toml`, and a powerdown run at fast on the extracted core had not ended after 9 minutes (1.4 minutes on the schematic).

Cause: the extracted core held 192 rhigh instances in place of 12, and each is a subcircuit around a compact model that ngspice evaluates at every step. The segments also read 1.3% low, because a straight resistor carries none of the bend length that the schematic's b = 15 adds.

Fix: each rhigh is one meander of 16 bodies of 85.5 um with square bends, which the extraction reads as one rhigh with l = 86.08 um, b = 15 (0.7% longer than the schematic's 85.5 um). The core_ac bench takes 24 s for its three corners, and the powerdown run at fast took 1.9 minutes with pd_current 90.2 nA (`signoff sim signoff/filter.toml powerdown --corner fast`, extracted core).
