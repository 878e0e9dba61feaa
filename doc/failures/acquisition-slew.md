# Loop slews from the preset and READY rises out of tune

With the first landing's loop, VHOLD rose from its preset at 0 V at a nearly constant 35 mV/ms at tt and 18 mV/ms at slow, and READY rose after LOCK_CYCLES with f0 25% low at tt and 53% low at slow.

Cause: far from lock the replica's output at the clock frequency is small, so the detector's mean current is about 2 nA into 40 pF to 80 pF, and the loop slews instead of settling. The 5 kHz point needs VHOLD = 0.70 V at tt and 0.85 V at slow.

Fix: the preset now takes C_int and C_HOLD to VPRESET (2/11 of VDD), and acquire gives the loop integrator about five times its tracking transconductance and output current for the first 48 cycles (0.88 uS and 49 nA become 4.58 uS and 255 nA at tt, from a scratch block bench of loop_ota outside the project, schematic). The lock now settles within 1% by 9.6 ms at tt and slow and by 12.6 ms at fast (CI run of 93eb08a).

Left open: the copy still lasts the low half of each clock period, so the larger ripple while acquiring moves the held value away from the tracking point by about 16 mV at fast, and the step when acquire falls is what sets the lock time at fast.
