# Slow acquisition from a low floor current

The first whole-circuit locks climbed from the preset at about 40 mV per ms and had not locked when READY rose at 14 ms.

Cause: the V-to-I's floor was 5 nA, which puts the replica near 1.5 kHz with VHOLD at 0 V. There the replica's output at the clock frequency is a tenth of its value at lock, so the detector's mean current was 1 nA to 2 nA into 80 pF.

Fix: the floor stack was shortened from four 2u x 16u units to four 2u x 5u units, which gives 11 nA at tt, 10 nA at slow and 20 nA at fast (the replica near 2.5 kHz at tt, a little lower at slow).

## Floor against need across corners

The floor is still short of the need at slow. Scratch AC decks outside CI (schematic, the project's cells and [spice] options, replica driven differentially through 10 kOhm per side) measured the replica's f0 with VHOLD at 0 V, and the ideal tuning current, fed into a 4u x 16u NMOS diode as the V-to-I's output does, that puts the replica at 2.5 kHz and at 5 kHz.

| condition | replica f0 on the floor | current for 2.5 kHz | current for 5 kHz |
|---|---|---|---|
| tt, 1.2 V, 27 C | 2538 Hz | 10.3 nA | 37.6 nA |
| slow (ss, wcs, 1.08 V, 0 C) | 2133 Hz | 12.6 nA | above 60 nA (end of the search) |
| fast (ff, bcs, 1.32 V, 70 C) | 3944 Hz | 6.6 nA | 23.9 nA |
| tt, 1.2 V, 0 C | 2443 Hz | 9.6 nA | 36.8 nA |
| tt, 1.2 V, 70 C | 2878 Hz | | |
| tt transistors, wcs passives | 2048 Hz | | |
| tt transistors, bcs passives | 3240 Hz | | |

The floor comes from the bias cell's PTAT current over rppd, so it rises from slow to fast by a factor of two, while the need falls by about as much. These runs do not separate the smaller capacitors at bcs from the OTAs' Gm per ampere as the cause of the falling need. The passives' corner carries most of the spread of the floor's f0 (2048 Hz at wcs against 3240 Hz at bcs). No ratio of the present mirror meets both ends: the 26% more current that slow needs would make the floor 25 nA at fast, above the 23.9 nA that puts the replica at 5 kHz there, so the loop could not lock at fast.

A floor that follows the need must fall where the OTAs' Gm per ampere rises. A candidate is a current referenced to a gate-source voltage over rhigh, which is expected to rise at ss and cold; it is not drawn or simulated yet, so the floor stays open in the project's list of open items.
