# nonius-filter

nonius-filter is a self-tuned anti-aliasing low-pass for one channel of a wearable ECG and PPG chip on IHP SG13G2. It is a fully differential second-order Butterworth Gm-C filter whose 5 kHz corner is held by master-slave tuning: a half-scale replica of the filter is locked to a 5 kHz reference clock, and the control voltage that locks it sets the tail currents of both filters. A small SystemVerilog sequencer presets and runs the tuning loop, keeps its voltage on two hold capacitors through power-down and restores it at wake-up. The supply is 1.2 V (1.08 V to 1.32 V) over 0 C to 70 C, and no figure is trimmed.

```
            +---------------------- main biquad (4 x 2 unit OTAs, C1 10 pF, C2 19 pF) ---+
 INP/INN -->|  gm1 --> X --> gm3 --> OUT            CMFB on X and on OUT                 |--> OUTP/OUTN (2 pF ADC)
            +-------------------------------------^--------------------------------------+
                                                  | itune (tail gate of every unit OTA)
 CLK --> std cells --> ck/ckb, sample/transfer    |
   |        |                               +-----+-----+
   |        v                               |   V-to-I  |<-- VHOLD (C_HOLD 16 pF)
   |   chopper (VCM +-10 mV) --> replica biquad (4 x 1 unit OTA, C 1.33% smaller)    ^
   |                                  |                                              | transfer, CLK high
   |                                  v                                      C_T 16 pF
   |                          loop pair -> commutator -> integrator -> VCTRL (C_int 48 pF)
   |                                                                         sample, CLK low
   v
 sequencer (kit cells; RTL through d_cosim in the long benches): preset to VPRESET, copy, copy_late, isolate, enables, READY
 bias cell (constant current with start-up): iref, iloop, VCM = 0.45 VDD, VCM +-10 mV
```

## Operation

After reset the sequencer presets the three hold capacitors (C_int, C_T and C_HOLD) to VPRESET (2/11 of VDD, 0.19 V or more below every lock point) for PRESET_CYCLES, then runs the loop for LOCK_CYCLES and raises READY. The loop keeps running after READY.

VHOLD moves once per clock period. While CLK is low, C_int (which carries VCTRL and its 10 kHz ripple) is joined to the transfer capacitor C_T; while CLK is high, C_T is joined to C_HOLD, so VHOLD takes a share of the difference at each rising edge and is flat in between. The two phases come from cross-coupled kit NOR gates, so neither switch closes before the other has opened. Whenever the copy is off (preset, wake wait, power-down), C_T stays joined to C_HOLD. The loop integrator runs at one gain from the preset through READY, so the held value does not step when the count ends.

At PD the copy stops after the transfer of its last sample, C_int is isolated while the loop still runs for one cycle, and then the loop, filters and bias are switched off. At the next falling edge of CLK the sequencer cuts the supply of its own core (the state machine, counter and output registers) with a thick-oxide PMOS header in its wrapper. Only the held-value flag, the switch's control and the release of the core's reset stay on, and the wrapper's output cells clamp every output at its power-down value until the core is released again, two rising edges after its supply returns. At wake-up with a held value the bias and filters start from VHOLD, C_int stays isolated for WAKE_CYCLES while the replica and the loop integrator start, and the loop then runs the full LOCK_CYCLES count again before READY, because a long power-down can leave the held voltages at a rail. A wake-up without a held value, or after a PD that came before READY, presets first.

| Parameter | Value | Time at 5 kHz |
|---|---|---|
| PRESET_CYCLES | 4 | 0.8 ms |
| LOCK_CYCLES | 64 | 12.8 ms |
| WAKE_CYCLES | 8 | 1.6 ms |

In simulation the sequencer sits between the kit cells of its wrapper (spice/logic.sp), which are at transistor level in every bench. The powerdown bench runs the sequencer itself as kit standard cells at transistor level too, synthesised from the RTL by Yosys (`make gates`) with its core and its always-on part kept apart, and written to SPICE with the core on the switched supply, so that pd_current includes the leakage of its flip-flops and gates and the cut of the core's supply. The lock, wake and hd3 benches keep the RTL through d_cosim, because the gate-level sequencer at transistor level costs more CPU than the whole analog circuit in their long transients and makes ngspice's stops at clock edges more frequent (failure note "Power-down bench with the gate-level sequencer stopped at tt and slow").

## Results

The whole-circuit benches and the ac bench simulate the drawn core (main and replica biquads) on its extracted netlist, capacitance only, and the other blocks (bias cell, V-to-I, chopper, loop integrator, hold and the sequencer's wrapper) on their schematics, netlisted with junction areas and estimated wire loads. The cmfb bench, which breaks the loops inside the biquads, simulates the core's schematic without the drawn wiring, and the startup bench the bias cell alone. The model is not written yet. The figures were made by `signoff run` inside .ci/run on a clean clone of commit 50f18ee on 2026-12-23 (8 cores, 3566 s for the whole of .ci/run), whose verdict on signoff/filter.toml was SIGNOFF OPEN: every miss is on the list in signoff/pending. signoff/core.toml gave SIGNOFF PASS. signoff's own table calls these figures "on the schematic", because filter.toml is of kind models, but every run that instantiates the core carries its extracted netlist (the run folders' cells.spice).

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| f0_tt | 4850 Hz to 5150 Hz | 5012.2 Hz | tt | extracted core | CI run of 50f18ee |
| f0 | 4850 Hz to 5150 Hz | 5012.2 Hz, 4995.4 Hz, 4999.0 Hz | tt, slow, fast | extracted core | CI run of 50f18ee |
| f0_mismatch | 4850 Hz to 5150 Hz | not signed off: 23 of 24 samples lie from 4868.9 Hz to 5008.3 Hz; ngspice stopped fast sample 8 at 4.5 ms | tt, slow, fast, 8 samples each | extracted core | CI run of 50f18ee |
| f0_stretch (printed only) | 4925 Hz to 5075 Hz | 4 of the 23 samples that ran outside (tt sample 1, slow samples 1 and 2, fast sample 1) | tt, slow, fast | extracted core | CI run of 50f18ee |
| q | 0.6364 to 0.7778 | 0.7037, 0.6955, 0.7065 | tt, slow, fast | extracted core | CI run of 50f18ee |
| wake | 3% | 0.64%, 0.33%, 0.21% (worst 1 ms window from 2 ms after wake-up to the end) | tt, slow, fast | extracted core | CI run of 50f18ee |
| hd3 | -40 dBc | -54.5 dBc, -72.5 dBc, -46.2 dBc | tt, slow, fast | extracted core | CI run of 50f18ee |
| noise | 80 uVrms | 69.6 uVrms | tt | extracted core, from .noise | CI run of 50f18ee |
| power | 6 uW | 4.10 uW | tt | extracted core | CI run of 50f18ee |
| pd_current | 200 nA | not met: 586.0 nA (28.6 nA analog, 557.5 nA digital supply) | fast | extracted core, sequencer as kit cells at transistor level | CI run of 50f18ee |
| cmfb_stability | 45 deg | 68.5 deg (least of 24 loops and currents) | tt, slow, fast | schematic of the core without its wiring | CI run of 50f18ee |
| loop_stability | 20% | 0.012%, 0.010%, 0.030% | tt, slow, fast | extracted core | CI run of 50f18ee |
| startup | 100 us | 52.5 us (slowest of 9) | tt, slow, fast | schematic | CI run of 50f18ee |
| model_f0, model_agreement | 4850 Hz to 5150 Hz, 2% | model not written yet | | | |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL | Icarus | CI run of 50f18ee |
| logic_route, logic_setup, logic_hold | 0, 0 ns, 0 ns | flow script not written yet | | | |

Every mismatch sample that ran is within the specification's limits, but the row is not signed off, because ngspice stopped one run (fast sample 8 at 4.5 ms): it retries a failed step from the diverged Newton iterate, and the kit's models have no voltage limiting (failure note "Whole-circuit transients stop with timestep too small"). Which runs stop changes with any change of the netlist. Every run uses a shunt of 5 fF from each node to ground, which makes a diverging iteration rarer. The samples lie below their corner's own lock (tt samples 4915.3 Hz to 5007.2 Hz against 5012.2 Hz), and no sample is above the limit since the loop integrator's uncommutated offset was cut (failure note "Uncommutated offset of the loop integrator").

The table above is that of the CI run of 50f18ee, before the sequencer was power-gated and the V-to-I's floor was referenced to rhigh. The CI run of fbf7f70 on 2026-12-23 (SIGNOFF FAIL on signoff/filter.toml, SIGNOFF PASS on signoff/core.toml; the whole-circuit figures on the extracted core) gave f0 = 5013.0 Hz, 5000.3 Hz and 5000.1 Hz at tt, slow and fast; 23 of 24 mismatch locks from 4921.6 Hz to 5093.4 Hz, with slow sample 8 stopped by ngspice at 4.6 ms; Q 0.7037, 0.6955 and 0.7065; hd3 -54.5 dBc, -72.7 dBc and -46.2 dBc; noise 69.6 uVrms and power 4.14 uW at tt; cmfb margin 68.5 deg; start-up 52.5 us; and pd_current 171.6 nA at fast (28.8 nA analog, 142.8 nA digital supply), which meets the row since the sequencer's core is power-gated (557.5 nA of digital leakage before; failure note "Sequencer leakage above the power-down limit"). All three wake runs of that CI run stopped in ngspice, which it ran with `set xtrtol=7`; that setting is taken out again and the wake row is in signoff/pending (failure note "Whole-circuit transients stop with timestep too small", section on cost). That run took about 100 minutes, over the 60 minutes allowed.

The tuning bench (benches/tuning.sp) runs the bias cell, the V-to-I, both filters and the loop integrator, and reads a sense copy of one tail unit across the loop integrator's enable. No row judges it, so `make test` runs it with `signoff sim` after the sign-off: the tuning current moves by 0.044%, 0.029% and 0.052% at tt, slow and fast (CI run of 50f18ee, extracted core; 57.8% at tt before the loop integrator had its own bias leg, failure note "Loop enable moves the tuning current").

The ac bench searches VHOLD for f0 = 5 kHz with the main filter, the replica, the bias cell and the V-to-I as in the product, so Q and noise are judged at the operating point that the lock reaches (VHOLD 0.708 V at tt, 0.857 V at slow, 0.477 V at fast). Block figures measured while designing, outside CI, are in the notes under doc/failures.

### Lock

![VHOLD against time from reset, at tt, slow and fast and in the 24 mismatch samples](doc/plots/vhold.png)

The plot is made by doc/plots/vhold.py (`make plots`) from the lock records of the CI run of 50f18ee; the stopped fast sample ends where ngspice stopped it. The loop starts when the preset ends, 1.4 ms after reset is released, and READY rises at 14.2 ms. VHOLD moves once a period and is flat in between, and nothing in the loop changes between the preset and READY.

| Figure (lock bench, CI run of 50f18ee, extracted core) | tt | slow | fast |
|---|---|---|---|
| lock time, VHOLD within 1.5 mV of its final value, from the end of the preset | 4.80 ms | 9.80 ms | 3.20 ms |
| lock time, slowest mismatch sample | 5.00 ms | 10.0 ms | 3.40 ms |
| LOCK_CYCLES | 12.8 ms | 12.8 ms | 12.8 ms |
| f0 drift between the last two 1 ms windows | 0.0001% | 0.0071% | 0.0002% |
| f0 drift, largest of the mismatch samples | 0.0004% | 0.010% | 0.0002% |
| VHOLD ripple over the last 1 ms | 0.13 mVpp | 0.12 mVpp | 0.12 mVpp |

The lock band of 1.5 mV is 0.3% of f0 or less at every corner. The steepest V-to-I is at tt, with 0.132% of f0 per mV around its 5 kHz point (plus and minus 5 mV), against 0.106% per mV at slow and 0.085% at fast (scratch AC decks outside CI after the floor was referenced to rhigh, failure note "Slow acquisition from a low floor current"), so 1.5 mV is worth 0.20% of f0 at tt.

### Wake-up from a rail

A power-down of seconds can leave C_int, C_T and C_HOLD at a rail. `make wake-rail` locks the whole circuit, pulls the three capacitors to one rail through 1 MOhm during the 10 ms power-down (a stand-in for a long leak, in the bench only), and wakes up; READY rises 15.1 ms after PD falls, at 39.6 ms. It is too long for CI. Results of `make wake-rail` on commit d0bfc0d, extracted core, run outside CI:

| Corner, rail | VHOLD at wake-up | VHOLD within 1.5 mV of its final value | f0 in the 1 ms after READY | next 1 ms | drift |
|---|---|---|---|---|---|
| slow, VSS | 0.000 V | not reached: ngspice stopped the run at 26.0 ms ("timestep too small") | | | |
| slow, VSS, step limit 0.9 us (diagnosis) | 0.000 V | 37.4 ms | 4999.8 Hz | 5000.3 Hz | 0.009% |
| slow, VDD | 1.080 V | 32.0 ms | 5000.6 Hz | 5000.6 Hz | 0.0006% |
| fast, VSS | 0.017 V | 31.4 ms | 5000.2 Hz | 5000.2 Hz | 0.00005% |
| fast, VDD | 1.318 V | 29.8 ms | 5000.2 Hz | 5000.2 Hz | 0.0001% |

The run from VSS at slow stopped 1.5 ms after the wake-up, while VHOLD was still at 0 V, in the way of the stops of the failure note "Whole-circuit transients stop with timestep too small"; the record counts it as failed. A copy of its run folder with the step limit lowered from 1 us to 0.9 us, the remedy that the hd3 deck uses, ran to its end with ngspice outside `signoff` (diagnosis, not the project's deck): VHOLD stays at 0 V until 2.5 ms after the wake-up, while the loop integrator acquires from the floor current, then rises to 0.199 V at 28 ms and 0.707 V at 32 ms and is within 1.5 mV of its final value 2.2 ms before READY. Every case that ran reaches READY locked, with f0 from 4999.8 Hz to 5000.6 Hz.

### Cost of a run

Wall time of one ngspice run on one thread in the CI run of 50f18ee, from the run folders' file times. Eight runs shared eight cores, and during the first 20 minutes two hd3 runs outside CI shared them too, so these are wall times, not CPU times.

| Bench | Simulated time | tt | slow | fast |
|---|---|---|---|---|
| lock | 15.5 ms | 12.2 min | 14.1 min | 12.0 min |
| wake | 41 ms | 21.5 min | 25.3 min | 23.1 min |
| hd3 | 15.5 ms | 11.0 min | 11.3 min | 9.4 min |
| powerdown (sequencer as kit cells) | 5 ms | | | 5.9 min |

The 24 mismatch locks took 3.2 min (the stopped run) to 19.5 min each. The extracted core costs about 1.7 times the schematic's CPU time per simulated millisecond of a lock; its shorted dummy devices account for about 12% of a lock's time and its 2048 extracted capacitors for about 9% (1 ms runs outside CI). signoff runs the mismatch locks before the wake bench, so the wake runs set the end of CI: .ci/run took 3566 s, under the 60 minutes allowed and twice the 30 minutes aimed at. The hold's phase logic is three kit NOR gates, an AND and an AND-OR with no delay cells, because delay cells added about 70% to the CPU time of a lock (failure note "Latches and delay cells in the hold's phase logic").

## Layout

The core (main and replica biquads, spice/core.sp) is drawn in Magic from the kit's layers by layout/core.tcl, and `make layout` writes build/layout/core.gds, adding the nSD and EXTBlock that Magic leaves out of an rhigh (layout/fixup.py). Each of four rows holds one function's two main OTAs and its replica OTA, two more rows hold the main and replica CMFB cells side by side, and every device row and well ends in dummies. The 91 capacitor units of both filters share one 13 x 7 common-centroid array inside a ring of dummy units. Each array net runs across the whole array with tracks in proportion to its capacitance, so the wiring adds about the same fraction to the main's and the replica's capacitors (failure note "Replica slower than the main after extraction"). signoff/core.toml holds the drawn core to the kit's DRC deck, LVS against the schematic without its estimated wire loads, and q_core on the extracted netlist (benches/core_ac.sp). The plot below is made by doc/plots/core.py (`make core-plot`).

| Figure (core_ac bench) | tt | slow | fast | Source |
|---|---|---|---|---|
| main Q at its 5 kHz tuning point | 0.7036 | 0.6954 | 0.7063 | extracted layout |
| replica f0 over main f0 at one tuning current | 1.0104 | 1.0100 | 1.0126 | extracted layout |
| VHOLD for 5 kHz | 0.682 V | 0.842 V | 0.428 V | extracted layout |
| output noise, 10 Hz to 5 kHz | 69.6 uVrms | 104.3 uVrms | 61.4 uVrms | extracted layout, from .noise |
| main Q at its 5 kHz tuning point | 0.6942 | 0.6900 | 0.6923 | schematic without the drawn wiring |
| VHOLD for 5 kHz, before the floor was referenced to rhigh | 0.651 V | 0.788 V | 0.375 V | schematic without the drawn wiring |

The extracted figures come from `signoff run signoff/core.toml` in the CI run of fbf7f70, the schematic ones from `signoff sim signoff/core.toml core_ac --schematic` on commit e2cfc4d, outside CI, before the V-to-I's floor was referenced to rhigh (which lowers the VHOLD for 5 kHz and leaves Q and the ratio as they were). That run found DRC and LVS clean (371 devices), and LVS caught the planted layout fault (a replica C2 unit shorted). The live capacitor units are drawn smaller than the array's pitch unit by the share that the array's wiring adds (about 9% of C1 and 6% of C2), so the extracted core needs about the tuning current of the schematic before the layout (failure note "Replica slower than the main after extraction"); the schematic without the drawn wiring is therefore not the product and only the cmfb bench, which breaks the loops inside the biquads, still simulates it. Every whole-circuit bench and the ac bench simulate the extracted core.

![The drawn core: capacitor array below, OTA rows and CMFB rows above, main trunks on the left and replica trunks on the right](doc/plots/core.png)

## Tools and set-up

The project needs the sign-off command `signoff`, which holds every figure to the specification's limits (signoff/filter.limits.toml, an exact copy of the locked file) and prints its verdict on its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending. It also needs ngspice 45 with d_cosim, Icarus Verilog, xschem, Yosys with read_slang built in, Magic, a Python with the klayout module named by $PYTHON_EXE, the IHP SG13G2 kit under $PDK_ROOT, and Python 3; `make` puts numpy, pytest and matplotlib (requirements.txt) in a venv under build/.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells, compiles and synthesises the sequencer and draws the core, then runs the whole circuit at typical from reset through lock and prints f0, Q and power (the lock bench at tt) |
| `make test` | the unit tests (pytest) and `make gates-test`, then `signoff run` on every configuration in signoff/ (the drawn core in signoff/core.toml, the whole filter in signoff/filter.toml), the tuning bench, then the list of open items |
| `make plots` | redraws doc/plots/vhold.png from the lock records of the last `make test` |
| `make gates-test` | runs the sequencer's testbench in Icarus around the gate-level netlist and the kit's cell models |
| `make wake-rail` | the wake-ups from either rail at slow and fast (signoff/records/wake_rail.toml), too long for CI; their results are recorded below |
| `make crossings` | the short benches and the lock at the crossings of the corner ranges (signoff/records/crossings.toml), outside CI; recorded in doc/crossings.rst |
| `make layout`, `make core-plot` | draw the core into build/layout/core.gds, and redraw doc/plots/core.png from it |

CI (.ci/run) installs what it uses and runs `make test`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VDDD, VSS | supply | analog 1.2 V, digital 1.2 V (sequencer and clock buffers), ground |
| INP, INN | input | main filter input, common mode VCM |
| OUTP, OUTN | output | main filter output, common mode VCM, 2 pF load on each |
| VCM | output | common-mode reference (0.45 VDD) for the driving stage, high impedance |
| CLK | input | 5 kHz reference clock, 50% duty cycle, CMOS levels of VDDD |
| PD | input | power-down request, active high |
| RST_N | input | asynchronous reset, active low |
| READY | output | filter tuned and valid |

CLK must run whenever PD is low, and after PD rises for five rising edges and the falling edge that follows: two edges pass PD through its synchroniser, two more isolate C_int and switch the analog blocks off, one covers a PD that misses the setup time of an edge, and the falling edge cuts the supply of the sequencer's core. A clock that stops earlier leaves the filter powered down correctly, but the core keeps its supply and its leakage. At wake-up the sequencer sees PD low at the next falling edge of CLK. A clock stopped at either level leaves one of the two hold switches open, so VHOLD keeps its value while the clock is stopped, although VCTRL runs to a rail; the loop then has to recover when the clock returns. The tolerance of CLK's duty cycle is not derived yet; every figure above was taken at 50%.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, cmfb, bias, vtoi, chopper, commutator, loop_ota, hold |
| spice/ | biquad, replica, core, tune, the sequencer's wrapper (logic) and the top cell nonius |
| rtl/ | the sequencer, its self-checking testbench, and its synthesis script with the writer of its SPICE netlist |
| layout/ | the Magic script that draws the core, and the fix-up of the GDS that Magic writes |
| benches/ | ngspice decks and their post scripts |
| signoff/ | the sign-off configuration, the locked limits and the list of open items; records/ holds the configuration of the records run outside CI |
| tests/ | unit tests of the measurements and the sequencer, and planted faults |
| doc/ | the design review, the crossings record, the notes on design failures, and the plot scripts with their plots |
