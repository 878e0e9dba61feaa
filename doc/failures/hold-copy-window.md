# VHOLD follows VCTRL while the copy switch is closed

With the copy switch closed for the whole low half of every clock period, VHOLD followed VCTRL's 10 kHz humps: 26 mVpp to 76 mVpp while acquiring and 5 mVpp to 15 mVpp while tracking (CI run of 8c8e758, lock records, schematic). Both filters took that ripple as a modulation of their tail currents. The acquisition settled with the humps included, and when acquire fell the humps shrank and the tracking loop had to climb another 5 mV to 20 mV at 1 mV/ms to 3 mV/ms, so READY rose on a loop that was still moving. The overshoot of VHOLD read 24.7% to 44.4% in four fast mismatch samples, because the ripple rode on the step.

Cause: a window in which VHOLD is joined to VCTRL makes the held value a weighted mean of the ripple, and the ripple's size depends on the loop's gain.

Fix: a two-phase transfer through a third capacitor. C_int is joined to the transfer capacitor C_T while CLK is low, and C_T to C_HOLD while CLK is high; the two phases come from cross-coupled kit NOR gates in the logic wrapper, so neither switch closes before the other has opened. VHOLD therefore moves once a period, at the rising edge, by a share of the difference, and is flat in between. The low-frequency integrating capacitance is 80 pF as before, split as C_int 48 pF, C_T 16 pF and C_HOLD 16 pF (the first cut's 20 pF, 20 pF and 40 pF let the VCTRL ripple shift the lock, failure note "VCTRL ripple shifts the lock in mismatch samples"); the transfer adds a pole of the sampled loop near 1 kHz. While copy is low the transfer switch stays closed, so C_T is part of C_HOLD through the preset, the wake wait and power-down.

With the fix, VHOLD ripple over the last millisecond of the lock is 0.054 mVpp at tt, 0.083 mVpp at slow and 0.014 mVpp at fast, the overshoot is 0.023% or less, and f0 drifts by 0.006% or less between the last two 1 ms windows; over the 21 mismatch samples that ran, the largest overshoot is 0.15% and the largest drift 0.010% (lock bench, first CI run of f181544, schematic).

The step at the end of acquisition did not go away with the ripple; see "Tracking mode locks above the acquisition point".
