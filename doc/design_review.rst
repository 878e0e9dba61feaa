Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had the specification, the locked limits and the plan, and nothing else. They worked concrete cases by hand and with small numerical models, and reported only faults that they could show with a failing case. The table keeps each finding, its severity, what the design does about it, and the run that covers it. Every fix below is in the circuit as built; the column on coverage names the bench that measures it, and says so where that bench is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A loop pair sized for 0.2 mV offset has 4 to 9 pF of gate. Commutating its gates at every clock edge loads the replica like 180 nS against its own 222 nS, so the main f0 lands 14% to 32% low.
     - blocks f0
     - The commutator switches the loop pair's output currents (loop_ota contains the pair, the commutator on its drains and the integrating stage). The pair stays small, and its fixed gate capacitance is counted in the replica's C2.
     - lock (f0 at tt, slow and fast); f0_mismatch with 8 samples at each corner
   * - R2
     - Restoring C_int through the loop OTA as a follower shares charge with the pair's gates and moves the held voltage by 50 mV, 8% to 15% of f0 at fast.
     - blocks wake
     - No follower restore. C_int and C_HOLD keep their charge through power-down behind the hold cell's isolation switches, the filters start from VHOLD and the loop resumes from the held C_int.
     - wake at every corner
   * - R3
     - A reference of 100 mVpp swings the replica's X node by 64 mV, and Gm compression moves the lock point by +2.3% at fast and +0.2% at slow.
     - blocks f0 at fast
     - The bias cell makes vrefp and vrefn at VCM +10 mV and VCM -10 mV, so the chopper drives 40 mVpp differential into the replica.
     - lock (f0 at every corner); model_f0 and model_agreement, whose benches are not built yet
   * - R4
     - The ADC's 2 pF on each output adds 1 pF to a 20 pF C2 and nothing to the replica, so the main f0 is 2.4% low and Q is 0.690.
     - blocks f0
     - The main C2 array is 19 pF, with the ADC load making up the last 1 pF. The replica carries a cap_cmim dummy of half the ADC load on each output.
     - lock and ac, both with 2 pF on each output
   * - R5
     - With a linear V-to-I the f0 sensitivity runs from 0.04% per mV (slow) to 0.42% per mV (fast), so droop costs 1% to 2% at fast and the crossover spans 44 Hz to 375 Hz.
     - costs wake margin and CI time
     - The V-to-I is exponential (subthreshold), the hold through power-down is 32 pF (C_T and C_HOLD joined) and C_int is 48 pF, with a leakage budget of 10 pA on each (both were 40 pF before the two-phase hold, row L1), and LOCK_CYCLES is 64.
     - wake at fast; lock (loop_stability and f0) at slow
   * - R6
     - VCTRL carries 34 mVpp of ripple at 10 kHz, which modulates both filters by 2.2% and spoils an overshoot read on VCTRL.
     - costs margin
     - Both filters take VHOLD, which moves once a clock period through a transfer capacitor (row L1). Overshoot is read on VHOLD, and reset presets the hold capacitors to VPRESET (2/11 of VDD), at least 0.2 V below every lock point.
     - lock prints overshoot_pct (loop_stability) and the VHOLD ripple in mVpp
   * - R7
     - At slow the tails carry twice the typical current, so an OTA with 40 dB of gain at typical has 34 dB to 36 dB there, and Q falls to 0.64.
     - costs Q margin
     - The OTA has a PMOS pair with cascoded NMOS loads, because the kit's NMOS has an output resistance of only 60 MOhm to 180 MOhm at 30 nA. The unit OTA has 45.3 dB of DC gain at slow with 78 nA of tail current, 49.6 dB at tt and 48.1 dB at fast (a DC sweep of the unit cell's schematic with ideal output common mode).
     - ac (q) at every corner
   * - R8
     - If CLK stops while locked, VCTRL runs to a rail and READY stays high. PD and the hold also wait for CLK.
     - minor (no row)
     - The filters see only VHOLD, which moves only through the transfer capacitor, and a clock stopped at either level leaves one of the two hold switches open, so it freezes their tuning. The README requires CLK whenever PD is low and for five rising edges after PD rises (two cross the synchroniser, and one covers a PD that misses an edge's setup time, row H7).
     - sequencer testbench cases with CLK stopped low after the fourth edge past PD and stopped high while locked
   * - R9
     - PD 1 ms after reset holds an f0 error of 11% to 20%, and READY rises 1.6 ms after wake-up with f0 still 3% to 13% off.
     - minor (no row)
     - The sequencer keeps a held-valid flag that is set only by a finished acquisition and cleared at every wake-up. A wake-up without it presets the capacitors before the acquisition.
     - sequencer testbench case with PD during the first acquisition
   * - R10
     - As I_TUNE goes to zero the replica's output and the detector's signal vanish, so an offset of the wrong sign can hold VCTRL at the rail.
     - blocks f0 where it occurs
     - The V-to-I adds a floor current, and reset presets C_int and C_HOLD. The first floor, a PTAT current over rppd, left the replica at 2132 Hz at slow and 2065 Hz at ff with wcs passives, because the need follows the passives' corner. The floor is now referenced to rhigh: one PMOS output unit sits the drop of a PTAT current across a 2.9 MOhm rhigh below a diode of 13 units, so it rises at wcs as the need does and is nearly flat in temperature. It puts the replica at 2712 Hz to 4148 Hz at the three corners and the four crossings of the corner ranges, between the need for 2.5 kHz and the ceiling for 4.5 kHz in each (scratch AC decks outside CI, schematic, extracted core). In 30 mismatch draws of the bias cell and the V-to-I at slow one sample lies 0.9% below the need (failure note "Slow acquisition from a low floor current", third look).
     - lock from the preset at every corner; startup
   * - R11
     - Kit flip-flops leak 2 nA to 3 nA each at fast, so the logic can take most of a 100 nA budget.
     - costs margin
     - The power-down budget is 140 nA: 80 nA for the logic and 60 nA for the analog leakage.
     - powerdown, with the sequencer as kit cells at transistor level. It showed the budget broken: at ff, 1.32 V and 70 C a kit flip-flop leaks 12 nA to 16 nA, and the logic drew 557 nA. The sequencer's core is now power-gated (section "Review of the power-gated sequencer" below, failure note "Sequencer leakage above the power-down limit")
   * - R12
     - A lock at slow needs about 17 ms of simulated time, about 3 minutes of CPU.
     - minor
     - The CI budget counts about 40 whole-circuit transients on 8 cores.
     - the measured CI time in the README
   * - R13
     - Found in the first landing's lock runs: from a preset at VSS the loop integrator slewed VHOLD at 35 mV/ms at tt and 18 mV/ms at slow, because the replica's output at the clock frequency is small far from lock. READY rose with f0 25% low at tt and 53% low at slow.
     - blocks f0
     - The preset now connects the hold capacitors to 2/11 of VDD (0.22 V at tt), 0.2 V or more below every lock point (0.19 V at fast since the floor was referenced to rhigh), and the loop integrator has about five times its first transconductance and output current. That was an acquisition mode for the first 48 cycles until the tracking mode was dropped (row H1).
     - lock prints lock_ms (VHOLD within 1.5 mV of its final value, from the end of the preset) at every corner; f0 and f0_mismatch


Second review of the plan
-------------------------

A second reading of the plan and the specification, without simulation, raised five cases. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After a power-down of seconds, C_int and C_HOLD drift to a rail at the budgeted 10 pA, but the held-valid flag still records a finished lock, so READY rose 8 cycles after wake-up on a filter tens of percent out of tune.
     - blocks READY
     - Every wake-up runs the full LOCK_CYCLES count before READY. The flag only decides whether the preset runs first, and it is cleared at every wake-up and set again at READY.
     - sequencer testbench, wake-up after a long power-down with both capacitors at a rail; whole-circuit wake-ups from each rail at slow and fast (`make wake-rail`, recorded in the README)
   * - S2
     - With CLK required only until READY, a stopped clock freezes the chopper and commutator, VCTRL runs to a rail, and a later power-down stores it as a valid lock.
     - minor (no row)
     - The pin table requires CLK whenever PD is low and for five rising edges after PD rises.
     - sequencer testbench cases with CLK stopped high and low
   * - S3
     - Mismatch in a mirror after the commutator is a DC error that the loop balances with a phase error, 2% of f0 for 1% of mismatch.
     - blocks f0_mismatch
     - loop_ota commutates its mirror devices together with the pair's currents, and its gain units sit on the commutated gates, so the mirror's mismatch has no mean. The boosters and the p cascodes are not commutated. With the gain units always on they left 845 pA (one sigma) at fast and put one fast sample 0.4% above the limit, so the boosters were made narrow and long, which lifts the mirror drains out of weak-inversion drain conductance, and the p cascodes four times larger; the loop integrator alone now leaves 133 pA at fast, 99 pA at tt and 90 pA at slow (failure note "Uncommutated offset of the loop integrator").
     - f0_mismatch, 8 samples at each corner
   * - S4
     - A copy that lasts the whole low half of the clock puts VCTRL's 10 kHz ripple on both filters and lets the ripple's shape decide the held value.
     - costs f0 margin
     - Fixed by the two-phase transfer of row L1. A one-shot copy was tried first and stopped the whole-circuit transients (failure note "Copy one-shot stops the whole-circuit transient").
     - lock prints vhold_ripple_mvpp, f0_drift_pct and lock_ms at every corner and in every mismatch sample
   * - S5
     - The loop pair's offset has no mean only at 50% duty cycle. With 10 mV of offset, 49% duty moves f0 by 1.2% and 45% by about 6%, and no tolerance is given to the user.
     - costs f0 margin
     - Not built yet. The duty-cycle tolerance is to be derived with the model's sweep and stated in the pin table; until then it is an open item.
     - the model's duty-cycle record, not built yet

Review of the acquisition mode
------------------------------

The acquisition mode changed the plan, so a fresh reviewer with only the specification, the plan and the change worked its cases by hand and with small numerical models before it was built. The change as reviewed acquired for 48 of the 64 cycles and copied during the whole low half of the clock, which is also how it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - With the half-period copy, VHOLD carries 62 mVpp of ripple at fast while acquiring, the held value settles 18 mV low, and when acquire falls the loop is left 0.74% off at READY with only 16 tracking cycles to recover.
     - costs f0 margin
     - Fixed by the two-phase transfer (row L1) and the removal of the tracking mode (row H1), so nothing changes in the loop between the preset and READY.
     - lock (f0 and lock_ms) at every corner
   * - A2
     - The same ripple puts VHOLD's peak 21.8% of the step above its final value at fast, over the 20% limit of loop_stability.
     - blocks loop_stability
     - Fixed by the two-phase transfer (row L1). The lock bench reads the overshoot from the end of the preset, so the step is about 0.2 V at fast.
     - lock (overshoot_pct) at every corner
   * - A3
     - At a wake-up the detector sees the replica and bias starting and integrates that error at the acquisition current, 4.8% of f0 at tt 2 ms later for a start-up time constant of 0.5 ms.
     - blocks wake
     - A wake-up with a valid flag waits WAKE_CYCLES (8) with the bias, filters and loop integrator on but C_int isolated and the copy off, so the filters run from the held VHOLD, and only then acquires.
     - wake at every corner
   * - A4
     - After a long power-down with both capacitors at VSS the slow corner acquires from 0 V and READY rises 1.0% low, or 3.8% low with 30% less detector gain. A PD during acquisition leaves a low value marked as held.
     - costs f0 margin
     - The flag is cleared at every wake-up and set only at READY. The loop keeps its full gain through the whole count (row H1), and the whole-circuit wake-ups from either rail reach READY locked at slow and fast, so no comparison of VHOLD with VPRESET was added.
     - sequencer testbench; `make wake-rail`, recorded in the README
   * - A5
     - The slow corner reaches 1% of its final value only at cycle 35 of 48 acquisition cycles, and misses with 30% less detector gain.
     - costs margin
     - Superseded: the loop keeps its full gain for the whole count (row H1), and the slow corner's lock time is measured in every CI run.
     - lock (lock_ms) at slow
   * - A6
     - A reset while powered down with the clock stopped could enable the bias and the preset reference with no clock to end the count.
     - minor
     - Already handled. Reset holds every output low, and the preset count starts only on clock edges after the synchronised PD falls.
     - sequencer testbench reset cases; powerdown
   * - A7
     - A preset of 0.25 V from a divider of VDD would sit only 2 mV inside the 0.2 V rule at fast.
     - minor
     - VPRESET is 2/11 of VDD from rhigh units (0.219 V at tt, 0.197 V at slow, 0.242 V at fast, from a scratch bench of the hold cell outside the project, schematic), 0.21 V or more below every lock point.
     - lock (overshoot_pct) at fast
   * - A8
     - Every wake-up now runs 12.8 ms to READY, so the wake bench grows by about 11 ms of simulated time at each corner.
     - costs CI time
     - Accepted. The wake bench runs 40.5 ms and judges f0 2 ms after wake-up against its value after READY.
     - the CI time in the README


Review of the second landing
----------------------------

The landed circuit of commit 8c8e758 was read against its CI run on a clean clone, from the VHOLD records of its 27 lock runs and 3 wake runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The copy lasts the whole low half of the clock, so VHOLD carries VCTRL's humps (26 mVpp to 76 mVpp while acquiring). The acquisition settles with them, and when acquire falls the tracking loop climbs another 5 mV to 20 mV at 1 mV/ms to 3 mV/ms, so READY rises on a loop that is still moving. The slow samples average 0.8% below the slow corner's own lock.
     - blocks f0 margin
     - Two-phase transfer: C_int (48 pF) to a transfer capacitor C_T (16 pF) while CLK is low, C_T to C_HOLD (16 pF) while CLK is high, from cross-coupled kit NOR gates in the logic wrapper; copy_late, a falling-edge register of the sequencer, enables the transfer (failure notes "VHOLD follows VCTRL while the copy switch is closed" and "Latches and delay cells in the hold's phase logic"). The rest of the climb was the tracking mode's own lock point, so that mode went too (row H1).
     - lock prints f0_drift_pct (change of f0 between the last two 1 ms windows) and lock_ms at every corner and in every mismatch sample; CI run of 5673834
   * - L2
     - lock_ms against 1% of VHOLD allows 4.5 mV at fast, worth more than 1% of f0, so it reports a lock that has not happened.
     - costs margin
     - lock_ms is read against a band of 1.5 mV, worth 0.23% of f0 at the steepest corner. That is tt, at 0.150% per mV, and not fast as the plan expected (0.112% per mV at slow, 0.100% at fast, from the ac bench's 5 kHz point plus and minus 5 mV). Since the floor was referenced to rhigh the slopes are 0.132%, 0.106% and 0.085% per mV at tt, slow and fast, and the band is worth 0.20% of f0 at tt.
     - lock
   * - L3
     - The overshoot of VHOLD reads 24.7% to 44.4% in four fast samples against 20%, the acquisition ripple riding on the step.
     - blocks loop_stability
     - The transfer of L1 leaves no ripple on VHOLD.
     - lock (overshoot_pct) in every sample
   * - L4
     - Every wake-up acquires again, with about 50 mVpp of ripple on VHOLD at fast from 2 ms to 11 ms after wake-up, while the wake figure reads one window at 2 ms.
     - blocks the wake row's meaning
     - The wake figure is the worst f0 error against the final value over every 1 ms window from 2 ms after wake-up to the end of the run, and the transfer of L1 keeps the filters still.
     - wake at every corner
   * - L5
     - Enabling the loop integrator joins its mirror gates to the iref line that also sets the V-to-I.
     - costs wake margin
     - The bias cell has a unit leg of its own for the loop integrator (failure note "Loop enable moves the tuning current": 57.8% at tt and 29.7% at fast before, below 0.04% after).
     - tuning (itune_enable_pct) at every corner
   * - L6
     - Two nodes float between open switches: mgs in the loop integrator while acquiring, mrs at the foot of the hold cell's divider outside the preset.
     - minor
     - mrs is pulled to VDD by a PMOS outside the preset, so the divider's foot switch has no voltage across it. mgs went with the mode switches (row H1). C_T, the new node between two switches, is joined to C_HOLD whenever copy is off (row H4).
     - lock and wake records


Review of the two-phase hold
----------------------------

The two-phase transfer, the loop integrator's own bias leg and the ties changed the tuning loop, so before they were built a fresh reviewer with only the specification, the plan and a description of the change worked its cases with small numerical models (a clocked model of the replica, chopper, commutator, loop pair and the three capacitors), without circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At slow the lock is not finished at READY: from VPRESET f0 is 1.9% low when acquisition ends and 1.3% low at READY, because the tracking time constant there is 80 pF over 6 nS, 13 ms. From VSS after a long power-down it is 3.3% low at READY.
     - blocks f0 at slow
     - The simulated circuit showed a second reason to drop tracking: its lock point sat 0.4% of f0 or more above the acquisition point at slow and fast (failure note "Tracking mode locks above the acquisition point"). The loop integrator now always runs at its five-fold gain, so the time constant at slow is that of the acquisition.
     - lock (lock_ms, f0_drift_pct) at slow; `make wake-rail`
   * - H2
     - The drift rule passes those unfinished locks, with 0.11% and 0.27% between the last two windows while f0 is 1.3% and 3.3% off.
     - costs margin
     - With the full gain kept, the slow corner settles with a time constant of about 2.5 ms, and lock_ms is read against the 1.5 mV band as well as the drift.
     - lock (lock_ms) at slow
   * - H3
     - The acquisition crossover at fast is 296 Hz with the tt transconductance and 488 Hz scaled, above the plan's 300 Hz; the overshoot from VDD reaches 12.9%.
     - minor
     - Accepted; the simulated overshoot from the preset is 0.023% or less at the three corners and 0.15% or less in every mismatch sample that ran, and the wake-ups from either rail reach READY locked.
     - lock (overshoot_pct, loop_stability) at fast; `make wake-rail`
   * - H4
     - C_T is left between two open switches during the wake wait and power-down, and droops on its own.
     - minor
     - The transfer switch stays closed whenever copy and copy_late are both low, so C_T is part of C_HOLD outside the loop run.
     - wake records
   * - H5
     - C_int is now 20 pF, so 5 pA of leakage droops it 2.5 mV in 10 ms, the whole budget line.
     - minor
     - C_int became 48 pF when the VCTRL ripple was found to shift the lock (failure note "VCTRL ripple shifts the lock in mismatch samples"), and the held value that the filters use is on C_T and C_HOLD joined, 32 pF.
     - wake at fast
   * - H6
     - The V-to-I floor puts the replica at 2133 Hz at slow, below half the clock, although the detector keeps the right sign.
     - minor
     - Fixed by the floor referenced to rhigh of row R10: 2712 Hz at slow. Every lock from the preset at slow acquires; the wake-up from VSS at slow in `make wake-rail` of commit d0bfc0d stopped in ngspice at 26.0 ms, and a copy of that deck with a 0.9 us step limit woke up and locked to 4999.8 Hz (diagnosis outside `signoff`, extracted core).
     - lock at slow; `make wake-rail` from VSS at slow
   * - H7
     - A PD that misses the setup time of a rising edge is caught one edge later, so the power-down follows the fifth rising edge, not the fourth.
     - minor
     - The README asks for five rising edges of CLK after PD rises.
     - sequencer testbench (PD mid-period)

Cases it worked that held: small-step margin (overshoot at most 3.5% at fast in a linear model), the lock from the preset at tt and fast, no step of VHOLD at the hand-over between modes in the model, a wake-up after 10 ms of power-down (f0 0.5% low at worst at fast), the detector's sign from 2133 Hz to 14 kHz of replica f0, PD in either clock phase, and switch charge of at most 0.3 fC an edge (15 uV on 20 pF). It could not decide whether the replica still works at fast with VHOLD at VDD, which `make wake-rail` answers, nor whether an uncommutated offset differs between modes, which the simulation then showed it did (H1).

Review of the power-gated sequencer
-----------------------------------

The power-down current with the sequencer as kit cells broke the budget of R11 threefold, so the sequencer's core was put behind a supply switch (failure note "Sequencer leakage above the power-down limit"). The change alters the plan's power-down, so before it was signed off a fresh reviewer with only the specification, the plan, its first review and a description of the change with its RTL and wrapper netlist worked its cases in Icarus (the RTL with the core's flip-flops set unknown or random 1 us after its supply is cut, and the wrapper's clamps modelled) and in small ngspice decks of the kit's cells.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - PD rises and CLK stops high just after the fourth rising edge, which the old clock rule allowed. SLEEP changes only at a falling edge, so the core keeps its supply and the power-down current is that of the ungated sequencer.
     - blocks pd_current under the old rule
     - The pin table asks for five rising edges of CLK after PD rises and the falling edge that follows. A clock that stops earlier leaves the filter powered down correctly and cuts the core's supply at the next falling edge once CLK returns.
     - sequencer testbench, CLK stopped high just after the fourth rising edge, and stopped low at the falling edge that follows it
   * - P2
     - A PD that falls while CLK is low is seen at the next falling edge, so the bias starts 2.5 to 3.5 periods after PD falls, against 2.0 to 3.0 periods before (100 phases in Icarus). The worst case takes 0.7 ms of the 2 ms that the wake row allows.
     - costs wake margin
     - Accepted. The wake bench drops PD 1 us after a falling edge of CLK, the latest case.
     - wake at every corner
   * - P3
     - The switched rail droops at every clock edge of the core, with only the cells' own capacitance on it: from 1.08 V to 0.65 V at slow and 0 C with eleven flip-flops toggling, which leaves 0.09 ns to 0.12 ns on the capture of an always-on flip-flop's output by the core.
     - costs margin
     - A 3 pF MIM capacitor (cap_cmim, 44 um square, above the cells) on the switched rail. The reviewer's deck with it gives 0.958 V at the same corner (rerun outside CI). The release flip-flops and the held-value flag share the core's gated clock, so no always-on flip-flop races the core's edges.
     - the reviewer's droop deck (scratch, outside CI); powerdown at every corner
   * - P4
     - The split exists only while the hierarchy is kept and the core has its own rail. A flattened synthesis merges cells across the boundary, and cells in one standard-cell row share one VDD rail and one n-well, which would join the two supplies.
     - blocks pd_current on the routed block
     - Synthesis keeps the hierarchy (read_slang with --keep-hierarchy, the two modules renamed back) and the SPICE writer feeds the core's instance from vddd_core. The place-and-route flow must give the core a power domain of its own, with its own rails, well taps and the header.
     - powerdown on the two-supply netlist; the flow, not built yet (logic_route, logic_setup and logic_hold in the open items)
   * - P5
     - With rst_n low from time zero, with no falling edge, SLEEP stays unknown in Icarus until the first falling edge of CLK.
     - minor
     - The testbench drives rst_n from high to low, as a reset pin does.
     - sequencer testbench, reset case

No bench exercised a real loss of the core's state, because the long benches run the RTL through d_cosim. The sequencer's testbench now models the wrapper's clamps and, on the RTL, sets the core's flip-flops unknown, the state register to a state other than its reset state and the PD synchroniser low while the supply is cut; a design whose power register or state register misses the reset fails it. A whole-circuit deck with the sequencer as kit cells at transistor level (the powerdown bench's run folder of commit f27300b at tt, PD from 0.3 ms to 3.001 ms, outside CI, schematic) followed the RTL's sequence through a real loss of the core's state: preset from 0.6 ms, isolation at 0.8 ms, the analog blocks off at 1.0 ms, the core's supply cut at 1.1 ms and its rail below half the supply by 1.43 ms, 6 nA from VDDD while off, the supply back at 3.1 ms, the release at 3.4 ms and a new preset at 3.6 ms, with the switched rail no lower than 1.06 V at the core's clock edges. A run of the same kind through a lock and a wake-up with a held value stopped at 1.4 ms ("timestep too small"), so the wake-up with a held value was shown on the RTL only.

Cases that held: the entry (ISOLATING at the third rising edge after PD, POWERED_DOWN at the fourth, SLEEP at the next falling edge, with the core's outputs already at the clamps' values); the release without a step, because the core's reset state has the clamps' values; PD pulses from LOCKED of 0.02 to 6 periods at 25 phases, and PD-low pulses during sleep of 0.02 to 3 periods, with no unknown output, no enable pulse shorter than a period, sample and transfer never high together, and WAKING only after a finished lock (LOCK_CYCLES = 8); 120 random runs of PD, rst_n and clock stops at LOCK_CYCLES = 64, and rst_n pulses at 250 offsets and four lengths across the entry and the release; the clock gating without a runt pulse; floating core outputs entering only gates whose other input blocks both paths (an a21oi and a mux2 in the always-on part); metastability of SLEEP's one-stage sampling of PD, which has half a period to settle; a SLEEP that powers up high, which still holds the clamps; the header at 2.84 kOhm at slow, 1.78 kOhm at tt and 1.34 kOhm at fast, leaking 37 pA when off at fast. The reviewer's leakage estimate at fast, 1.32 V and 70 C was 61.3 nA for the wrapper, 57.1 nA for the four always-on flip-flops and 20.5 nA for the always-on gates, 174 nA with the analog leakage and the running clock, against 171.6 nA from the powerdown bench (`signoff sim`, outside CI, schematic).
