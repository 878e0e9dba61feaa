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

## Need and floor at the crossings

A second look measured the floor and the need again with the CI corners and the four crossings of the corner ranges (scratch decks outside CI, schematic of commit 226d5a2 before the capacitor units were resized for the drawn core, the project's cells and [spice] options). The floor is the V-to-I's output with VHOLD at 0 V. The need is the ideal tuning current, fed into a 4u x 16u NMOS diode, that puts the replica at 2.5 kHz, and the ceiling is the current that puts it at 4.5 kHz, about 10% below its lock point.

| condition | floor | replica f0 on the floor | need (2.5 kHz) | ceiling (4.5 kHz) | current for 5 kHz |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 10.5 nA | 2538 Hz | 10.3 nA | 29.4 nA | 37.6 nA |
| slow (ss, wcs, 1.08 V, 0 C) | 9.8 nA | 2132 Hz | 12.6 nA | 51.6 nA | 75.7 nA |
| fast (ff, bcs, 1.32 V, 70 C) | 15.3 nA | 3944 Hz | 6.6 nA | 19.6 nA | 23.9 nA |
| ss, bcs, 1.2 V, 27 C | 12.8 nA | 3391 Hz | 8.3 nA | 20.2 nA | 24.4 nA |
| ff, wcs, 1.2 V, 27 C | 9.3 nA | 2065 Hz | 12.8 nA | 48.9 nA | 70.2 nA |
| ss, typical passives, 1.08 V, 0 C | | 2663 Hz | 9.7 nA | 28.9 nA | 37.5 nA |
| ff, typical passives, 1.08 V, 70 C | | 3218 Hz | 9.0 nA | 29.0 nA | 37.0 nA |

The need depends on the passives' corner and hardly on the transistors or the temperature: about 9.7 nA with typical passives, 12.7 nA with wcs and 7.5 nA with bcs. The rhigh degeneration of the unit OTAs and the capacitors both raise it at wcs. The floor instead is a PTAT current over rppd, so it rises with temperature and falls at wcs. A floor that is flat across temperature and process, about 14 nA to 16 nA, would lie between the need and the ceiling in all seven conditions, with the tightest margins at ff with wcs passives (12.8 nA) and at fast (19.6 nA).

No such current was found within the cell's area. A CTAT part of the form Vgs over R needs about 21 MOhm at 14 nA, which is some 80,000 squares of rppd, and in rhigh it falls at wcs where the need rises. A floor referenced to the clock through a switched capacitor would follow the capacitors, but it puts a 5 kHz ripple on the tuning line of both filters. The floor therefore stays as it is, and the item stays open. This is the second recorded look at it; it changed no circuit.

The functional risk behind the item is a stall at the floor. It has not been met: every lock from the preset at slow starts at the floor and locks, in 8.4 ms to 10.0 ms against the 12.8 ms of LOCK_CYCLES (slow corner and its 8 mismatch samples, CI run of 50f18ee, extracted core), and the wake-up from VSS at slow acquires from 0 V and settles 2.2 ms before READY (`make wake-rail` on commit 583e068, schematic).
