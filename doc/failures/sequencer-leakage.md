# Sequencer leakage above the power-down limit

With the sequencer simulated as kit standard cells at transistor level, the powerdown bench gives 586.5 nA at fast (29.0 nA from VDD, 557.5 nA from VDDD), against the specification's 200 nA. The same deck with the sequencer as RTL through d_cosim gives 89.4 nA (60.4 nA from VDDD), so the synthesised sequencer adds about 497 nA. Figures from the schematic, `signoff sim` of the powerdown bench of commit 30d0148 and a copy of its fast run folder without the gate-level netlist, outside CI. The bench gives 24.9 nA at tt and 6.5 nA at slow.

## Cause

Yosys maps the sequencer to 92 kit cells: 20 sg13g2_dfrbpq_1 flip-flops and 72 other cells (typical liberty, build/gates/sequencer.stat). Every one of them stays powered through power-down, because the state and the held-value flag must survive it. Between clock edges VDDD draws 553.8 nA at fast, so the running clock adds only 3.7 nA and the rest is leakage. At ff, 1.32 V and 70 C the kit's cells leak far more than design review R11 assumed (2 nA to 3 nA per flip-flop, 80 nA for the whole logic).

| Cell alone at ff, 1.32 V, 70 C, inputs all low or all high (operating point of the kit's cell SPICE, outside CI) | Leakage |
|---|---|
| sg13g2_dfrbpq_1 | 12.2 nA to 16.1 nA |
| sg13g2_inv_1 | 0.9 nA to 2.8 nA |
| sg13g2_nand2_1 | 0.4 nA to 5.6 nA |
| sg13g2_o21ai_1 | 0.7 nA to 1.9 nA |
| sg13g2_a21o_1 | 2.0 nA to 4.0 nA |

Summed over the netlist, the flip-flops leak 244 nA to 322 nA and the other cells 87 nA to 232 nA, which brackets the 497 nA measured. The flip-flops alone are above the limit.

## Fix

None is chosen yet, and pd_current stays open. Trimming a few flip-flops from the logic is unlikely to close a gap of this size. What remains is a change of architecture, for example a header that cuts the supply of the counter and the output registers during power-down while a few retention bits (state and the held-value flag) stay on, or retention latches in thick-oxide devices. Any of them must keep the wake-up sequence and the reset test of the sequencer's testbench.

## Budget of a power-gated sequencer

A rough budget for the header option, from the leakage table above and the RTL run's split (estimate, not simulated): the always-on part keeps three flip-flops (the held-value flag, the sleep request and the release of the gated part's reset, 37 nA to 48 nA), about nine isolation gates that hold the outputs at their power-down values (about 20 nA), and the wrapper's kit cells as today (60.4 nA from VDDD in the RTL run), beside 29 nA of analog leakage. That is 146 nA to 157 nA against the 200 nA limit, with a thick-oxide header whose own leakage is far below 1 nA. The change adds a power domain, moves the wake-up by about three clock cycles and needs the plan's review, so it is not made here.
