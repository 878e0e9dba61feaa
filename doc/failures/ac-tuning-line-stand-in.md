# Tuning point of the ac bench 0.45 V away from the lock at fast

The ac bench put the main filter's 5 kHz point at VHOLD = 0.897 V at fast, while a whole-circuit lock at fast settled near 0.56 V with the main filter at 5018 Hz.

Cause: the bench stood in for the replica's load on the tuning line with one sg13_lv_nmos (w=4u l=16u m=18) meant as gate load, but it was wired drain to itune and gate to ground. Off at tt, it leaked enough at ff and 70 C to take a large share of the V-to-I's output, so the bench needed a higher VHOLD for the same tail currents.

Fix: the bench carries the real replica on the tuning line, inputs at VCM. The 5 kHz point is now VHOLD = 0.698 V at tt, 0.850 V at slow and 0.452 V at fast (`signoff sim signoff/filter.toml ac` with the first landing's options, schematic; 0.699 V, 0.852 V and 0.455 V with the 5 fF node shunt in the CI run of 93eb08a), and Q and noise are judged at the operating point that the product uses.
