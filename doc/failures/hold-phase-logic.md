# Latches and delay cells in the hold's phase logic

The first cut of the two-phase hold made its enables with two kit latches (copy passed through a latch open while CLK is high, then one open while CLK is low) and separated the two phases with kit delay cells (sg13g2_dlygate4sd3_1) in the cross-coupled NOR pair. The tt lock stopped at 5.8 ms with "timestep too small" in two variants of that netlist, and a 3 ms piece of the tt lock took much longer than without those cells.

| Logic wrapper, first 3 ms of the tt lock deck, one thread, outside CI | CPU time | time points |
|---|---|---|
| two latches, two delay cells | 140 s | 8561 |
| falling-edge register in the sequencer, two delay cells | 154 s | 8448 |
| falling-edge register in the sequencer, no delay cells | 89 s | 6734 |

Cause: every clock edge switches each of these cells at transistor level, and the delay cells' slow internal stages keep the time step small for longer after each edge. Each switching event is also one more chance for the Newton divergence that ngspice cannot retry from (failure note "Whole-circuit transients stop with timestep too small").

Fix: the sequencer keeps copy_late, copy registered on the falling edge, so the wrapper needs no latch; and the NOR pair is cross-coupled directly, so the phases are separated by one NOR delay. The hold's own inverters drive the PMOS halves of its switches a fraction of a nanosecond later than the NMOS halves. In that overlap the charge that can pass between C_int and C_HOLD is below 1 fC (an estimate from the switch resistance and 50 mV of VCTRL ripple), under 25 uV on C_HOLD, and the loop removes it as a fixed copy offset.
