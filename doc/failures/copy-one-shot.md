# Copy one-shot stops the whole-circuit transient

A one-shot cell was built to copy VCTRL onto C_HOLD for a few microseconds after each rising clock edge, in place of the copy during the whole low half of the clock. As a block it worked at tt, slow and fast (pulse of 7.06 us, 7.93 us and 5.25 us, no runts, 2.5 nA in power-down at fast, from scratch block benches outside the project, schematic). In the whole circuit the lock bench stopped with "timestep too small" at 4.0071 ms at tt and 4.0 ms at slow, at the end of a pulse.

Cause: the pulse ends when a current-starved ramp of 165 fF crosses the threshold of a minimum-size NMOS, whose drain then rises at a few nA into a few fF. With the 1 us step limit of the whole-circuit benches one step covers the whole crossing, the NAND and the copy switch opening. A scratch block bench with the same cell ran 24 of 24 runs with a 20 ns step limit and 11 of 24 with a 1 us limit.

Not fixed. The copy stays on the whole low half of the clock, so the points of the design review that depend on a short copy (VHOLD ripple while acquiring, and the step when acquire falls) remain open. A regenerative trip at the ramp's threshold, so that the crossing takes nanoseconds and the time-step control resolves it, is the next attempt.

Why one failed step ends the whole run, rather than only shortening the step, was found later: ngspice retries a failed step from the diverged Newton iterate (failure note "Whole-circuit transients stop with timestep too small", section Cause).
