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
 sequencer (RTL through d_cosim, kit cells at transistor level): preset to VPRESET, copy, copy_late, isolate, enables, READY
 bias cell (constant current with start-up): iref, iloop, VCM = 0.45 VDD, VCM +-10 mV
```

## Operation

After reset the sequencer presets the three hold capacitors (C_int, C_T and C_HOLD) to VPRESET (2/11 of VDD, 0.2 V or more below every lock point) for PRESET_CYCLES, then runs the loop for LOCK_CYCLES and raises READY. The loop keeps running after READY.

VHOLD moves once per clock period. While CLK is low, C_int (which carries VCTRL and its 10 kHz ripple) is joined to the transfer capacitor C_T; while CLK is high, C_T is joined to C_HOLD, so VHOLD takes a share of the difference at each rising edge and is flat in between. The two phases come from cross-coupled kit NOR gates, so neither switch closes before the other has opened. Whenever the copy is off (preset, wake wait, power-down), C_T stays joined to C_HOLD. The loop integrator runs at one gain from the preset through READY, so the held value does not step when the count ends.

At PD the copy stops after the transfer of its last sample, C_int is isolated while the loop still runs for one cycle, and then the loop, filters and bias are switched off. At wake-up with a held value the bias and filters start from VHOLD, C_int stays isolated for WAKE_CYCLES while the replica and the loop integrator start, and the loop then runs the full LOCK_CYCLES count again before READY, because a long power-down can leave the held voltages at a rail. A wake-up without a held value, or after a PD that came before READY, presets first.

| Parameter | Value | Time at 5 kHz |
|---|---|---|
| PRESET_CYCLES | 4 | 0.8 ms |
| LOCK_CYCLES | 64 | 12.8 ms |
| WAKE_CYCLES | 8 | 1.6 ms |

## Results

Every figure below comes from the schematic (xschem leaf cells netlisted with junction areas and estimated wire loads, SPICE above them); nothing is drawn or extracted yet, and the model is not written yet. They were made by `signoff run signoff/filter.toml` inside .ci/run on a clean clone of commit 93eb08a on 2026-12-22 (8 cores, 1976 s for the whole of .ci/run). The verdict of that run was SIGNOFF OPEN: every miss is on the list in signoff/pending. The commits after it change documents, tests of the post scripts and the open items only, and a second CI run on a clean clone of c3bdfec gave the same figures, run for run, in 1930 s, with the same three mismatch runs stopped.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| f0_tt | 4850 Hz to 5150 Hz | 4997.1 Hz | tt | schematic | CI run of 93eb08a |
| f0 | 4850 Hz to 5150 Hz | 4997.1 Hz, 4972.6 Hz, 5006.3 Hz | tt, slow, fast | schematic | CI run of 93eb08a |
| f0_mismatch | 4850 Hz to 5150 Hz | 4868.7 Hz to 5084.2 Hz over the 21 samples that ran; 3 of 24 stopped in ngspice (see below; 4914.4 Hz to 4999.3 Hz on a diagnostic ngspice build outside CI) | tt, slow, fast, 8 samples each | schematic | CI run of 93eb08a; diagnostic reruns in the failure note |
| f0_stretch (printed only) | 4925 Hz to 5075 Hz | 8 of the 21 samples outside | tt, slow, fast | schematic | CI run of 93eb08a |
| q | 0.6364 to 0.7778 | 0.7041, 0.6999, 0.7030 | tt, slow, fast | schematic | CI run of 93eb08a |
| wake | 3% | 0.24%, 0.32%, 0.12% | tt, slow, fast | schematic | CI run of 93eb08a |
| hd3 | -40 dBc | -53.9 dBc, -72.3 dBc, -45.8 dBc | tt, slow, fast | schematic | CI run of 93eb08a |
| noise | 80 uVrms | 68.8 uVrms | tt | schematic, from .noise | CI run of 93eb08a |
| power | 6 uW | 3.34 uW | tt | schematic | CI run of 93eb08a |
| pd_current | 200 nA | 87.3 nA (29.6 nA analog, 57.7 nA digital supply), without the flip-flops' leakage | fast | schematic, sequencer as RTL | CI run of 93eb08a |
| cmfb_stability | 45 deg | 70.4 deg (least of 24 loops and currents) | tt, slow, fast | schematic | CI run of 93eb08a |
| loop_stability | 20% | 5.4%, 2.8%, 18.0% | tt, slow, fast | schematic | CI run of 93eb08a |
| startup | 100 us | 51.9 us (slowest of 9) | tt, slow, fast | schematic | CI run of 93eb08a |
| model_f0, model_agreement | 4850 Hz to 5150 Hz, 2% | model not written yet | | | |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL | Icarus | CI run of 93eb08a |
| logic_route, logic_setup, logic_hold | 0, 0 ns, 0 ns | flow script not written yet | | | |

Every run uses a shunt of 5 fF from each node to ground, which makes a diverging Newton iteration rarer (failure note "Whole-circuit transients stop with timestep too small": the kit's models have no voltage limiting, and ngspice retries a failed step from the diverged iterate, so one divergence ends the run). It moves the short benches' figures a little: without it the least CMFB margin is 66.7 deg instead of 70.4 deg, the slowest start-up is 47.5 us instead of 51.9 us, and Q and noise agree to within 0.0001 and 0.1 uVrms. Even so, ngspice stopped three mismatch runs with "timestep too small" (tt samples 3 and 5 at 4.0 ms, slow sample 8 at 6.2 ms), so row f0_mismatch is open. Every sample that ran is within the limit. A third round of changes to the options, the benches and the circuit, run outside CI on copies of the lock decks, found none that removes the stop: with the shunt, 4 of 20 and 3 of 51 whole lock runs stopped in two screens of mismatch seeds 1 to 16 (failure note, third round). The cause is in the simulator: ngspice retries a failed step from the diverged iterate, which has turned NaN, instead of from the last accepted solution. A diagnostic ngspice-45 build outside the project that retries from the last accepted solution ran the three stopped decks to the end, with f0 = 4914.4 Hz, 4999.3 Hz and 4967.4 Hz; those are no sign-off figures, and the row stays open with a reason that starts with "tool:".

The ac bench searches VHOLD for f0 = 5 kHz with the main filter, the replica, the bias cell and the V-to-I as in the product, so Q and noise are judged at the operating point that the lock reaches (VHOLD 0.699 V at tt, 0.852 V at slow, 0.455 V at fast). Block figures measured while designing, outside CI, are in the notes under doc/failures.

### Lock

![VHOLD against time from reset at tt, slow and fast](doc/plots/vhold.png)

The plot is made by doc/plots/vhold.py (`make plots`) from the lock records of the CI run of 93eb08a. The loop starts when the preset ends, 1.4 ms after reset is released. Acquisition ends at 11.0 ms, where the step of the copy's ripple shows at fast, and READY rises at 14.2 ms.

| Figure (lock bench, CI run of 93eb08a, schematic) | tt | slow | fast |
|---|---|---|---|
| lock time, VHOLD within 1% of its final value, from the end of the preset | 9.59 ms | 9.58 ms | 12.58 ms |
| LOCK_CYCLES | 12.8 ms | 12.8 ms | 12.8 ms |
| VHOLD at lock | 0.70 V | 0.84 V | 0.46 V |
| VHOLD ripple, tracking | 7.3 mVpp | 5.5 mVpp | 11.5 mVpp |

The lock time at tt and slow is where acquire falls, because the acquisition settles a little away from the tracking point while the copy lasts the whole low half of the clock. At fast the step when acquire falls takes until 12.6 ms to settle within 1%, inside LOCK_CYCLES but with little margin; the short copy that removes it is an open item.

### Cost of a run

CPU time of one ngspice run on one thread in the CI run of 93eb08a, read from the processes every 5 s (8 runs shared 8 cores):

| Bench | Simulated time | tt | slow | fast |
|---|---|---|---|---|
| lock | 15.5 ms | 334 s | 349 s | 344 s |
| wake | 41 ms | 780 s | 876 s | 815 s |
| hd3 | 15.5 ms | 342 s | 320 s | 341 s |
| powerdown | 5 ms | | | 72 s |

The 24 mismatch locks took 279 s to 409 s each. The first landing's options (gear with cshunt=200f) took about 17 minutes of CPU for the same lock at tt. The tt lock deck of that CI run, rerun alone with gear in place of trap, gave f0 = 4996.85 Hz against 4997.06 Hz and took 390 s of CPU against 334 s, so trap is kept.

## Tools and set-up

The project needs the sign-off command `signoff`, which holds every figure to the specification's limits (signoff/filter.limits.toml, an exact copy of the locked file) and prints its verdict on its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending. It also needs ngspice 45 with d_cosim, Icarus Verilog, xschem, the IHP SG13G2 kit under $PDK_ROOT, and Python 3; `make` puts numpy, pytest and matplotlib (requirements.txt) in a venv under build/.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells and compiles the sequencer, then runs the whole circuit at typical from reset through lock and prints f0, Q and power (the lock bench at tt) |
| `make test` | the unit tests (pytest), then `signoff run` on every configuration in signoff/, then the list of open items |
| `make plots` | redraws doc/plots/vhold.png from the lock records of the last `make test` |
| `make wake-rail` | the wake-ups from either rail at slow and fast (signoff/records/wake_rail.toml), too long for CI; their results are recorded below |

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

CLK must run whenever PD is low, and for five rising edges after PD rises: two pass PD through its synchroniser, and one more covers a PD that misses the setup time of an edge. A clock stopped at either level leaves one of the two hold switches open, so VHOLD keeps its value while the clock is stopped, although VCTRL runs to a rail; the loop then has to recover when the clock returns. The tolerance of CLK's duty cycle is not derived yet; every figure above was taken at 50%.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, cmfb, bias, vtoi, chopper, commutator, loop_ota, hold |
| spice/ | biquad, replica, core, tune, the sequencer's wrapper (logic) and the top cell nonius |
| rtl/ | the sequencer and its self-checking testbench |
| benches/ | ngspice decks and their post scripts |
| signoff/ | the sign-off configuration, the locked limits and the list of open items; records/ holds the configuration of the records run outside CI |
| tests/ | unit tests of the measurements and the sequencer, and planted faults |
| doc/ | the design review, the notes on design failures, and the plot script with its plot |
