# Wire loads in the schematic that LVS compares

LVS of the drawn cells refused the schematic, because it holds the estimated wire loads (cparasitic), which are ideal capacitors that no layout can contain.

Fix: `make layout` writes build/layout/core.spice, the core's schematic (spice/core.sp, biquad.sp, replica.sp and the netlisted ota and cmfb) without its cparasitic lines, and the core's configuration compares the layout with that file. The drawn core's own wiring replaces the estimates in every simulation of its extracted netlist.
