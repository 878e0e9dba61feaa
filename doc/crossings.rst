Crossings of the corner ranges
==============================

The CI corners move process, supply, temperature and the passives together. The slow corner is ss at 1.08 V and 0 C with wcs resistors, capacitors and HBT, and the fast corner is ff at 1.32 V and 70 C with bcs passives. The specification's ranges allow other combinations, and a block can fail at one of them while it passes at both CI corners. Four such crossings are run once, outside CI, with the shortest bench of each block and with the whole-circuit lock.

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 12 18 36

   * - Case
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
     - Reason
   * - ss_cold
     - ss
     - 1.08 V
     - 0 C
     - typical
     - slow and cold at the low supply, without the wcs passives that the slow corner adds
   * - ff_hot_low
     - ff
     - 1.08 V
     - 70 C
     - typical
     - fast and hot at the low supply, where the leakage is high and the headroom is least
   * - ss_bcs
     - ss
     - 1.2 V
     - 27 C
     - bcs
     - slow transistors against fast passives
   * - ff_wcs
     - ff
     - 1.2 V
     - 27 C
     - wcs
     - fast transistors against slow passives, where the filters need the most tuning current

The digital supply (vddd) equals the supply in each case. A corner that names no resistor, capacitor or HBT corner is run on the PDK's typical sections (res_typ, cap_typ and hbt_typ in the run's deck).

Benches
-------

The shortest bench of each block is run, together with the lock of the whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Bench
     - Blocks
     - Figures
   * - cmfb
     - CMFB loops of the main filter and the replica
     - least phase margin of the four loops at 10 nA and 150 nA of unit current
   * - ac
     - unit OTAs, both biquads, V-to-I and bias cell at the 5 kHz point
     - VHOLD for f0 = 5 kHz, Q, output noise from 10 Hz to 5 kHz from .noise
   * - startup
     - bias cell
     - slowest start-up of the fast supply ramp, the slow supply ramp and the enable
   * - tuning
     - loop integrator, V-to-I, bias cell, both filters
     - largest move of the tuning current after the loop integrator is enabled
   * - powerdown
     - every block held in power-down, sequencer as RTL
     - supply current of both supplies
   * - lock
     - whole circuit: chopper, commutator, loop integrator, hold, sequencer, both filters
     - f0 from two test tones after lock, VHOLD overshoot, supply power, lock time, f0 drift

Run
---

Every figure in this document comes from the drawn core on its extracted netlist and the other blocks on their schematics, as in CI (the cmfb bench simulates the core's schematic, and the powerdown bench runs the sequencer as kit cells at transistor level). The run is `signoff sim` of the benches below on signoff/records/crossings.toml, on commit d0bfc0d on 2026-12-23 (`make crossings`, three workers, beside four runs of `make wake-rail`). The configuration includes signoff/filter.toml and so uses its simulator options (`reltol=1e-4 method=trap convabsstep=10 cshunt=5f`), without mismatch samples. Every deck ran to its end and every measurement found its value, except the powerdown deck at ff_hot_low, which signoff ended at the bench's time-out of the time, 20 minutes; that deck was then run to its end by ngspice on a copy of its run folder, with the same deck, models and options (27.5 minutes of one core), and its figure is the one in the table. The powerdown bench's time-out is now 45 minutes.

`signoff sim --corner` judges every row at the named corners in place of the row's own corners. It therefore also judges noise and power, which the specification gives at typical only, and pd_current, which it gives at the fast corner (1.32 V, 70 C). It printed noise and power as missed at ff_wcs and pd_current as not measured at ff_hot_low (the time-out above), and exits with status 1, so `make crossings` ends with an error although no row that applies at these crossings is missed. In the table below such figures carry no row.

Results
-------

A row applies where the specification holds it at every corner. Q, f0, CMFB stability, loop stability and start-up apply at all four crossings. Noise, supply power and power-down current have no row here, and the typical or fast limit is given for comparison only.

.. list-table::
   :header-rows: 1
   :widths: 12 11 24 14 22 17

   * - Case
     - Bench
     - Figure
     - Value
     - Limit
     - Result
   * - ss_cold
     - cmfb
     - least phase margin
     - 83.9 deg
     - 45 deg or more (cmfb_stability)
     - met
   * - ss_cold
     - ac
     - Q
     - 0.7028
     - 0.6364 to 0.7778 (q)
     - met
   * - ss_cold
     - ac
     - output noise
     - 70.8 uVrms
     - 80 uVrms at typical
     - no row
   * - ss_cold
     - startup
     - slowest start-up
     - 43.0 us
     - 100 us or less (startup)
     - met
   * - ss_cold
     - tuning
     - tuning current move at loop enable
     - 0.059%
     - none
     - no row
   * - ss_cold
     - powerdown
     - supply current
     - 2.2 nA
     - 200 nA at fast
     - no row
   * - ss_cold
     - lock
     - f0
     - 5015.1 Hz
     - 4850 Hz to 5150 Hz (f0)
     - met
   * - ss_cold
     - lock
     - VHOLD overshoot
     - 0.0121%
     - 20% or less (loop_stability)
     - met
   * - ss_cold
     - lock
     - supply power
     - 3.47 uW
     - 6 uW at typical
     - no row
   * - ff_hot_low
     - cmfb
     - least phase margin
     - 70.9 deg
     - 45 deg or more (cmfb_stability)
     - met
   * - ff_hot_low
     - ac
     - Q
     - 0.7027
     - 0.6364 to 0.7778 (q)
     - met
   * - ff_hot_low
     - ac
     - output noise
     - 69.4 uVrms
     - 80 uVrms at typical
     - no row
   * - ff_hot_low
     - startup
     - slowest start-up
     - 14.4 us
     - 100 us or less (startup)
     - met
   * - ff_hot_low
     - tuning
     - tuning current move at loop enable
     - 0.032%
     - none
     - no row
   * - ff_hot_low
     - powerdown
     - supply current
     - 138.1 nA
     - 200 nA at fast
     - no row
   * - ff_hot_low
     - lock
     - f0
     - 4995.2 Hz
     - 4850 Hz to 5150 Hz (f0)
     - met
   * - ff_hot_low
     - lock
     - VHOLD overshoot
     - 0.0166%
     - 20% or less (loop_stability)
     - met
   * - ff_hot_low
     - lock
     - supply power
     - 4.18 uW
     - 6 uW at typical
     - no row
   * - ss_bcs
     - cmfb
     - least phase margin
     - 72.4 deg
     - 45 deg or more (cmfb_stability)
     - met
   * - ss_bcs
     - ac
     - Q
     - 0.7087
     - 0.6364 to 0.7778 (q)
     - met
   * - ss_bcs
     - ac
     - output noise
     - 60.4 uVrms
     - 80 uVrms at typical
     - no row
   * - ss_bcs
     - startup
     - slowest start-up
     - 27.8 us
     - 100 us or less (startup)
     - met
   * - ss_bcs
     - tuning
     - tuning current move at loop enable
     - 0.033%
     - none
     - no row
   * - ss_bcs
     - powerdown
     - supply current
     - 2.9 nA
     - 200 nA at fast
     - no row
   * - ss_bcs
     - lock
     - f0
     - 5018.3 Hz
     - 4850 Hz to 5150 Hz (f0)
     - met
   * - ss_bcs
     - lock
     - VHOLD overshoot
     - 0.2254%
     - 20% or less (loop_stability)
     - met
   * - ss_bcs
     - lock
     - supply power
     - 3.29 uW
     - 6 uW at typical
     - no row
   * - ff_wcs
     - cmfb
     - least phase margin
     - 68.8 deg
     - 45 deg or more (cmfb_stability)
     - met
   * - ff_wcs
     - ac
     - Q
     - 0.6951
     - 0.6364 to 0.7778 (q)
     - met
   * - ff_wcs
     - ac
     - output noise
     - 94.7 uVrms
     - 80 uVrms at typical
     - no row (above the typical limit)
   * - ff_wcs
     - startup
     - slowest start-up
     - 46.6 us
     - 100 us or less (startup)
     - met
   * - ff_wcs
     - tuning
     - tuning current move at loop enable
     - 0.035%
     - none
     - no row
   * - ff_wcs
     - powerdown
     - supply current
     - 37.6 nA
     - 200 nA at fast
     - no row
   * - ff_wcs
     - lock
     - f0
     - 4981.6 Hz
     - 4850 Hz to 5150 Hz (f0)
     - met
   * - ff_wcs
     - lock
     - VHOLD overshoot
     - 0.0173%
     - 20% or less (loop_stability)
     - met
   * - ff_wcs
     - lock
     - supply power
     - 6.40 uW
     - 6 uW at typical
     - no row (above the typical limit)

The power-down current is taken with the sequencer as kit cells at transistor level. With the sequencer's core behind its header, the highest is 138.1 nA at ff_hot_low (25.4 nA from the analog supply, 112.7 nA from the digital supply: the always-on flip-flops and gates, the wrapper and the clock's drivers), below the 200 nA that the specification sets at the fast corner; before the power gating it was 463.4 nA there (commit a1c9ae9). The start-up bench reads 0 us for the slow supply ramp in every case, because the bias current is already within 5% of its final value when the supply passes 95%.

Lock
----

In every case the loop had settled before f0 was taken over the last 1 ms of the run (14.5 ms to 15.5 ms of simulated time). The lock time is counted from the end of the preset at 1.4 ms, and READY rose at 14.2 ms in every case.

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 18 16 16

   * - Case
     - VHOLD for 5 kHz (ac bench)
     - Lock time (1.5 mV)
     - f0 drift, last two 1 ms windows
     - VHOLD ripple, last 1 ms
     - f0 error
   * - ss_cold
     - 0.660 V
     - 5.60 ms
     - 0.00016%
     - 0.114 mVpp
     - +0.30%
   * - ff_hot_low
     - 0.520 V
     - 6.20 ms
     - 0.00005%
     - 0.109 mVpp
     - -0.10%
   * - ss_bcs
     - 0.561 V
     - 2.80 ms
     - 0.00008%
     - 0.155 mVpp
     - +0.37%
   * - ff_wcs
     - 0.851 V
     - 10.40 ms
     - 0.01684%
     - 0.185 mVpp
     - -0.37%

ff_wcs is the slowest case, because VHOLD has the longest way to go there from the preset. It is within 1.5 mV of its final value 10.4 ms after the preset ends, 2.4 ms before READY, but it still creeps up: 0.38 mV from 13 ms to 14 ms and 0.18 mV from 14 ms to 15 ms, halving each millisecond, so about 0.2 mV remain after the tone window. With about 0.1% of f0 per mV of VHOLD (the ac bench at slow and fast), that leaves f0 within about 0.02% of its final value, the size of the drift between the last two windows. Its f0 error of -0.37% is, with ss_bcs's +0.37%, the largest of the four. In the other three cases VHOLD moved by 0.06 mV or less from 12 ms to 15 ms.

Noise and power with wcs passives
---------------------------------

At ff_wcs the output noise (94.7 uVrms) and the supply power (6.40 uW) are above the limits that the specification sets at typical. No row is missed, because both rows hold at typical only, where CI gives 69.6 uVrms and 4.14 uW (CI run of fbf7f70). The split below was measured on the schematic of commit 0f69bb8, before the layout.

Copies of the ac bench's deck from the ff_wcs run folder, changed only in the PDK's corner sections and run with ngspice outside the project, separate the transistors from the passives at 1.2 V and 27 C (schematic, same options). The supply current is that of the ac bench at its 5 kHz point (both filters, bias cell and V-to-I, without the loop integrator, the logic and the clock). At ff_wcs it accounts for 5.5 uW of the lock's 6.22 uW.

.. list-table::
   :header-rows: 1
   :widths: 16 28 18 18 20

   * - Transistors
     - Resistors and capacitors
     - VHOLD for 5 kHz
     - Supply current
     - Output noise
   * - tt
     - typical
     - 0.699 V
     - 2.62 uA
     - 68.8 uVrms
   * - ff
     - typical
     - 0.687 V
     - 2.63 uA
     - 67.7 uVrms
   * - ss
     - typical
     - 0.711 V
     - 2.61 uA
     - 70.0 uVrms
   * - tt
     - bcs
     - 0.536 V
     - 1.88 uA
     - 59.3 uVrms
   * - tt
     - wcs resistors, typical capacitors
     - 0.806 V
     - 3.42 uA
     - 84.3 uVrms
   * - tt
     - typical resistors, wcs capacitors
     - 0.762 V
     - 3.23 uA
     - 73.0 uVrms
   * - tt
     - wcs
     - 0.887 V
     - 4.61 uA
     - 95.5 uVrms
   * - ff
     - wcs
     - 0.875 V
     - 4.60 uA
     - 93.5 uVrms

The passives decide both figures, and the transistors move them by about 2% or less. With wcs resistors and capacitors the filters need 76% more current for 5 kHz than at typical, and the noise rises by 36% to 39%, close to the square root of the current ratio (33%). The resistors' corner alone gives most of the rise in noise. This fits noise from the OTAs' current sources, which grows with the bias current while the transconductance that refers it to the input is fixed by f0 and the capacitors. The per-device summary of ngspice's .noise did not add up to its own total in these runs, so it is not used to confirm that.
