# Power-down bench with the gate-level sequencer stopped at tt and slow

With the sequencer as kit standard cells at transistor level (92 cells, 20 of them flip-flops), the powerdown bench ran to its end at fast but not at tt or slow, with the project's options (`reltol=1e-4 method=trap convabsstep=10 cshunt=5f`) and its 2 us step limit. At tt the operating point failed in gmin and source stepping, the transient operating point succeeded, and the run stopped at 100 us, the first falling clock edge ("timestep too small", "trouble with node vdd"). At slow every method failed the operating point, the transient operating point too, so no transient ran. The same deck with the sequencer as RTL through d_cosim runs at both corners.

## Cause

It is the Newton divergence of the kit's OSDI models described in the failure note "Whole-circuit transients stop with timestep too small". With `set ngdebug`, a deck of the logic wrapper and the gate-level sequencer alone at tt reports VDDD as NaN before its stop. Every flip-flop that switches at a clock edge is one more chance for a diverging iteration, and the operating point has about 500 more nodes to find.

## What was tried

Each on copies of the `signoff sim` run folders, one thread, outside CI, schematic. PD rises at 300 us, at a falling clock edge.

| Change | tt | slow |
|---|---|---|
| none | stops at 100 us | operating point fails |
| none, at fast | runs, but ends in IDLE (below) | |
| step limit 1 us or 0.5 us | stops at 100 us | |
| `uic`, the supplies rising through 1 Ohm and 100 nF | stops at 100 us | stops at 200 us |
| PD at 350 us, between clock edges | stops at 100 us | |
| PD at 350 us, `uic` | stops at 100 us | stops at 200 us |
| clock edges of 200 ns | stops at 100.08 us | |
| clock edges of 2 ns | runs | operating point fails |
| clock edges of 2 ns, `uic` | | stops at 34 ns |
| clock edges of 2 ns, nodesets of 0 V on the 20 flip-flop outputs | | operating point fails |
| clock edges of 2 ns, `optran 1 1 1 100n 100u 0` | | operating point fails |
| clock edges of 2 ns, `optran 1 1 1 100n 100u 50u` | | operating point fails |
| clock edges of 2 ns, `optran 1 1 1 10n 10u 0` | | runs |

The deck of the logic alone at tt, with capacitive loads in place of the analog blocks, stopped at 300 us, where PD rises at a clock edge, also with step limits of 1 us, 0.5 us and 0.2 us, with gear and with a print step of 0.1 us, and at 100.4 us with clock edges of 1 us. With PD at 350 us it ran to 5 ms.

## A silent flip at fast

The fast run with 20 ns edges reached its end in the wrong state. At 800.0067 us, 6.7 ns into the clock's rising edge and 4 ns before the output of the clock's input buffer moved, the flip-flops of state bit 0 and of PRESET fell from 1.32 V to 0 V within one time step of 0.75 ns, while RESET_B, VDDD and the buffer's output stayed put, and trapezoidal ringing followed. The sequencer then sat in IDLE with ISOLATE low instead of in POWERED_DOWN, and VDDD drew 548.4 nA. A flip-flop cannot change while its clock is low and its reset is released, so ngspice accepted a step whose Newton solution had jumped to the other stable state of two latches, without any warning. With 2 ns edges the same deck follows the RTL's sequence at all three corners (waveforms of the runs below, written from copies of the decks).

## Fix

The powerdown deck gives the clock 2 ns edges (an `alter` of the shared clock source) and runs the transient operating point in 10 ns steps over 10 us (`optran 1 1 1 10n 10u 0`). A 2 ns edge through the clock's 1 kOhm source is still a real edge. The transient operating point acts only after gmin and source stepping have failed, so the fast corner, whose operating point converges, starts as before. The bench then runs at all three corners. Before it prints the current it checks that EN_BIAS, EN_FILTER, EN_LOOP and READY stay low and ISOLATE stays high from 3 ms to 5 ms, so that a flip which leaves the sequencer in reset or in another state fails the run.

| Corner (`signoff sim` of the powerdown bench of commit 30d0148, schematic) | pd_current | VDD | VDDD |
|---|---|---|---|
| tt | 24.9 nA | 1.9 nA | 23.0 nA |
| slow | 6.5 nA | 0.4 nA | 6.1 nA |
| fast | 586.5 nA | 29.0 nA | 557.5 nA |

The fast figure misses the specification's 200 nA (failure note "Sequencer leakage above the power-down limit"). Each stop falls by chance on one edge, so this remedy is shown on whole runs at the three corners only, and a change to the circuit, the netlist or the corners can bring a stop back. The gate-level sequencer stays out of the long benches for this reason and for its cost.

## After the power gating

With the sequencer's core behind its header, the powerdown deck with 2 ns clock edges stopped at fast at 600 us, a rising clock edge ("timestep too small", "trouble with node vdd"). On copies of that run folder, a 1 us step limit stopped it at 1.1 ms (the falling edge that cuts the core's supply) and 5 ns edges at 300 us, while 1 ns edges ran to the end. The deck now uses 1 ns edges, and runs at all three corners (`signoff sim` of the powerdown bench outside CI, schematic).
