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

The sequencer is power-gated. Its core (state machine, counter, PD synchroniser and output registers, 17 flip-flops and 61 other cells) runs from vddd_core, which a thick-oxide PMOS header in the wrapper (sg13_hv_pmos, 10 um by 0.45 um) cuts at the falling clock edge after the core reaches POWERED_DOWN. An always-on part keeps four flip-flops (the held-value flag, the switch's control and a two-stage release of the core's reset) and seven gates. The wrapper's output buffers became AND and OR gates that clamp the outputs at their power-down values until the core is released, and two more AND gates clamp copy and copy_late ahead of the phase generator. Each clamp blocks both the pull-up and the pull-down path of the gate that sees a floating input, so the off core draws nothing through them. The core's reset state is POWERED_DOWN, so its outputs come out of reset at the clamps' values. Every sequence keeps its cycle timing when PD changes while CLK is high. A PD that falls while CLK is low is now seen at the next falling edge, one period later than before, because the core's own synchroniser is off until then.

Trimming flip-flops could not close the gap, and retention latches would have needed thick-oxide logic that the kit's cell library does not have. The header option was estimated at 146 nA to 157 nA before it was built, and simulates as follows (`signoff sim` of the powerdown bench outside CI, before commit, schematic of the wrapper and the sequencer's kit cells).

| Corner | pd_current | VDD | VDDD |
|---|---|---|---|
| tt | 7.9 nA | 1.9 nA | 6.0 nA |
| slow | 2.2 nA | 0.4 nA | 1.8 nA |
| fast | 171.6 nA | 28.8 nA | 142.8 nA |

At fast the always-on part and the wrapper draw 142.8 nA, against 557.5 nA before. The change was reviewed before it was signed off (design review, section "Review of the power-gated sequencer").
