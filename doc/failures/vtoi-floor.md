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

## Floor referenced to rhigh

A third look replaced the PTAT floor stack with a floor that rises with the sheet resistance of rhigh, as the replica's need does (commit 42926a7). One 4u x 4u PMOS output unit sits beside a diode of 13 equal units, and its gate is held below theirs by the drop of a current I1 across R5, a 2.9 MOhm rhigh. In weak inversion the output unit carries I1 exp(I1 R5 / n UT) / 13. I1 comes from two stacks of two series 4u x 16u NMOS units on iref and is 21.6 nA at tt, where the drop is 63 mV. I1 is a PTAT current over rppd, so the drop follows the ratio of rhigh to rppd, which is 13% higher at wcs and 17% lower at bcs than at typical. rhigh falls with temperature, so the drop rises by 15% from 0 C to 70 C while I1 rises by 35%, and the exponent offsets most of the PTAT rise of the prefactor. A single sink unit in place of the stacks made the floor rise about twice as much over the supply range in the trial decks, because the exponent amplifies any change of I1 with its drain voltage. R5 adds 0.9 mm of 0.5 um rhigh to the 15.4 mm that the cell's dividers use, and the new devices are 14 PMOS units of 4u x 4u and four NMOS units of 4u x 16u. Every new path from the supply runs from the switched rail vddc, and the sinks' gate is iref, so the floor is cut in power-down with the rest of the cell.

The figures below are from scratch decks outside CI, in the style of the second look, on commit 0ff11d8 (before) and commit 42926a7 (after): the bias cell and the V-to-I on their schematics, the drawn core on its extracted netlist (capacitance only, as in CI), the project's [spice] options, seed 1, and the replica driven differentially through 10 kOhm per side. The floor is the V-to-I's output with VHOLD at 0 V, need and ceiling are the ideal currents into a 4u x 16u NMOS diode that put the replica at 2.5 kHz and 4.5 kHz, and need and ceiling do not depend on the V-to-I. They lie a little above the second look's figures, which were taken on the core's schematic before its capacitor units were resized for the drawn core.

| condition | floor before | replica f0 on it | floor after | replica f0 on it | need (2.5 kHz) | ceiling (4.5 kHz) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 10.5 nA | 2497 Hz | 14.3 nA | 3025 Hz | 10.6 nA | 30.5 nA |
| slow (ss, wcs, 1.08 V, 0 C) | 9.6 nA | 2116 Hz | 14.8 nA | 2712 Hz | 12.8 nA | 53.0 nA |
| fast (ff, bcs, 1.32 V, 70 C) | 15.3 nA | 3843 Hz | 17.6 nA | 4148 Hz | 6.9 nA | 20.5 nA |
| ss, bcs, 1.2 V, 27 C | 12.8 nA | 3307 Hz | 12.8 nA | 3304 Hz | 8.6 nA | 21.1 nA |
| ff, wcs, 1.2 V, 27 C | 9.3 nA | 2047 Hz | 17.6 nA | 2935 Hz | 13.0 nA | 50.2 nA |
| ss, typical passives, 1.08 V, 0 C | 10.7 nA | 2621 Hz | 13.6 nA | 3025 Hz | 10.0 nA | 30.0 nA |
| ff, typical passives, 1.08 V, 70 C | 14.5 nA | 3165 Hz | 20.5 nA | 3764 Hz | 9.3 nA | 30.1 nA |

The new floor lies between need and ceiling in all seven conditions, and the replica sits between 2.7 kHz and 4.2 kHz on it. The tightest margins are at slow, where the floor is 16% above the need, and at fast, where it is 14% below the ceiling. Moved one at a time from tt, the factors act on the floor as follows (same decks).

| change from tt | floor before | floor after |
|---|---|---|
| 0 C, 70 C | 9.2 nA, 13.3 nA | 13.9 nA, 16.5 nA |
| 1.08 V, 1.32 V | 10.9 nA, 10.3 nA | 13.7 nA, 15.0 nA |
| ss, ff | 11.4 nA, 10.2 nA | 14.4 nA, 15.0 nA |
| wcs passives, bcs passives | 9.5 nA, 11.8 nA | 16.2 nA, 12.3 nA |

Mismatch widens the floor's spread. Thirty seeds of the kit's mismatch sections (seeds 1 to 30, bias cell and V-to-I only) gave 14.84 nA with a standard deviation of 1.51 nA at slow, with one sample at 12.66 nA, just under the need of 12.77 nA, and 17.65 nA with a standard deviation of 1.06 nA at fast, largest 20.12 nA, under the ceiling. Most of the spread is iref's own (2.5% at slow), which the exponent amplifies about threefold. Twice the number of diode and output units left it unchanged.

The floor is added to the tuning current at every VHOLD, so the lock points move down.

| figure | before | after | source |
|---|---|---|---|
| V-to-I output at VHOLD = 0.7085 V, tt | 40.1 nA | 43.8 nA | scratch deck above |
| VHOLD for 5 kHz, tt, slow, fast | 0.709 V, 0.857 V, 0.477 V | 0.682 V, 0.842 V, 0.429 V | ac bench, `signoff sim signoff/filter.toml ac --corner C --samples 0` |
| Q and output noise at tt | 0.7037, 69.57 uVrms | 0.7037, 69.57 uVrms | ac bench, as above |
| main f0 slope at its 5 kHz point (plus and minus 5 mV), tt, slow, fast | 0.149, 0.113, 0.105% per mV | 0.132, 0.106, 0.085% per mV | scratch AC decks |
| supply current of the bias cell and the V-to-I in power-down, fast, 1.32 V, 70 C | 5.425 nA | 5.426 nA | scratch transient, 2 ms |

At fast the lock point is now 0.19 V above VPRESET (0.24 V). The added current is 25 nA at tt (I1 and the higher floor), 30 nW. The floor is a DC current without switching, and the ac bench's noise did not change in its fourth digit. The whole-circuit lock after the change (`signoff sim signoff/filter.toml lock --corner C --samples 0` at tt, slow and fast, and the same on signoff/records/crossings.toml at the four crossings, on commit 42926a7, extracted core, outside CI) locked in every case. The figures before are those of the CI run of 50f18ee and of the crossings record (commit a1c9ae9).

| lock bench | f0 before | f0 after | lock time before | lock time after | f0 drift after |
|---|---|---|---|---|---|
| tt | 5012.2 Hz | 5013.0 Hz | 4.80 ms | 5.00 ms | 0.0001% |
| slow | 4995.4 Hz | 5000.3 Hz | 9.80 ms | 9.80 ms | 0.0086% |
| fast | 4999.0 Hz | 5000.2 Hz | 3.20 ms | 4.00 ms | under 0.0001% |
| ss, bcs, 1.2 V, 27 C | 5018.3 Hz | 5018.3 Hz | 2.80 ms | 2.80 ms | under 0.0001% |
| ff, wcs, 1.2 V, 27 C | 4978.9 Hz | 4981.6 Hz | 10.00 ms | 10.40 ms | 0.017% |
| ss, typical passives, 1.08 V, 0 C | 5014.6 Hz | 5015.1 Hz | 5.40 ms | 5.60 ms | 0.0001% |
| ff, typical passives, 1.08 V, 70 C | 4992.7 Hz | 4995.6 Hz | 5.00 ms | 6.20 ms | under 0.0001% |

The lock time is counted from the end of the preset, and READY rises 12.8 ms after it. The flatter V-to-I costs up to 1.2 ms of lock time (ff, typical passives, 1.08 V, 70 C), and the slowest case, ff with wcs passives, settles 2.4 ms before READY. Supply power at tt is 4.13 uW (4.10 uW in the CI run of 50f18ee). The tuning bench at tt gives a tuning current move of 0.034% at the loop's enable (`signoff sim signoff/filter.toml tuning --corner tt --samples 0`, 0.044% in the CI run of 50f18ee).

One other candidate was judged in the same decks and failed. A PTAT plus CTAT sum took the old PTAT floor and a current set by the gate-source voltage of a 1u x 10u NMOS held across a resistor by a follower. That voltage is only 97 mV to 210 mV at these currents and moves more with process than with temperature. With the resistor in rhigh no share and scale of the two currents puts the sum between need and ceiling at all seven conditions, and the best misses by 3.5%. With it in rppd the best sum keeps a margin of 3% each way, and its CTAT share would need over 60 mm of 0.5 um rppd. A floor referenced to the clock through a switched capacitor was not simulated again, for the reason given in the second look.

The floor of commit 42926a7 meets design review R10 at every corner and crossing in these decks, and mismatch leaves a small tail below the need at slow. This is the third recorded look at the floor, and the first that changed the circuit.
