`timescale 1ns / 1ps

module tb_sequencer;

    localparam int LOCK_CYCLES    = 64;
    localparam int PRESET_CYCLES  = 4;
    localparam int WAKE_CYCLES    = 8;
    localparam realtime PERIOD    = 200_000.0;

    // analog stand-in
    // C_int moves a fixed fraction of its error each cycle while the loop runs, and a capacitor left
    // on a disabled loop drains, so a wrong order in the sequences or a short lock count shows up as
    // an f0 error at READY.
    localparam real LOCK_POINT     = 0.55;
    localparam real PRESET_LEVEL   = 0.22;
    localparam real RAIL           = 1.2;
    localparam real SETTLE         = 0.12;
    localparam real DRAIN          = 0.02;
    localparam real F0_PER_VOLT    = 100.0;
    localparam real F0_TOLERANCE   = 3.0;

    localparam int EN_BIAS    = 0;
    localparam int EN_FILTER  = 1;
    localparam int EN_LOOP    = 2;
    localparam int ISOLATE    = 3;
    localparam int PRESET     = 4;
    localparam int READY      = 5;
    localparam int COPY_LATE  = 6;
    localparam int COPY       = 7;
    localparam int REGISTERED = 8;
    localparam int HISTORY    = 8;

    localparam logic [REGISTERED-1:0] POWERED_DOWN = 8'b00001000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic pd = 1'b0;
    logic clock_running = 1'b1;
    wire  en_bias_core, en_filter_core, en_loop_core, copy_core, copy_late_core, isolate_core, preset_core;
    wire  ready_core, release_n, sleep;

    // the wrapper's output cells, which clamp the outputs until the core is released
    wire  en_bias   = en_bias_core & release_n;
    wire  en_filter = en_filter_core & release_n;
    wire  en_loop   = en_loop_core & release_n;
    wire  copy      = copy_core & release_n;
    wire  copy_late = copy_late_core & release_n;
    wire  isolate   = isolate_core | ~release_n;
    wire  preset    = preset_core & release_n;
    wire  ready     = ready_core & release_n;

    sequencer #(
        .LOCK_CYCLES(LOCK_CYCLES),
        .PRESET_CYCLES(PRESET_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES)
    ) dut (
        .clk(clk), .rst_n(rst_n), .pd(pd),
        .en_bias(en_bias_core), .en_filter(en_filter_core), .en_loop(en_loop_core), .copy(copy_core),
        .copy_late(copy_late_core), .isolate(isolate_core), .preset(preset_core), .ready(ready_core),
        .release_n(release_n), .sleep(sleep)
    );

    int failures = 0;
    int unknown_outputs = 0;
    int cycle = 0;
    bit reset_applied = 1'b0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at cycle %0d (%0t): %s", cycle, $realtime, what);
    endtask

    // clock, stopped at its present level on request
    initial forever begin
        #(PERIOD / 2);
        if (clock_running) clk = ~clk;
    end

    // analog stand-in
    real vctrl = 0.0;
    real vhold = 0.0;

    function automatic real f0_error(input real held);
        return F0_PER_VOLT * (held - LOCK_POINT);
    endfunction

    always @(negedge clk) begin
        if (preset === 1'b1 && isolate === 1'b0) begin
            vctrl = PRESET_LEVEL;
            vhold = PRESET_LEVEL;
        end else if (isolate === 1'b0) begin
            if (en_loop === 1'b1 && en_bias === 1'b1)
                vctrl = vctrl + SETTLE * (LOCK_POINT - vctrl);
            else
                vctrl = vctrl > DRAIN ? vctrl - DRAIN : 0.0;
        end
    end

    // both capacitors leaked to one rail in a long power-down
    task automatic leak_to(input real level);
        vctrl = level;
        vhold = level;
    endtask

    // transfer of the sample taken at the end of the low half, in every period whose low half had
    // copy high, which copy_late records. the cycle count moves in the same process to avoid a race.
    int copies = 0;
    int copy_first = -1;
    int copy_last = -1;
    bit copied_at [0:1023];

    always @(posedge clk) begin
        cycle++;
        if (copy_late === 1'b1) begin
            vhold = vctrl;
            if (copy_first < 0) copy_first = cycle;
            copy_last = cycle;
            copied_at[cycle % 1024] = 1'b1;
            copies++;
        end
    end

    // cuts of the core's supply
    int sleeps = 0;

    always @(posedge sleep) sleeps++;

`ifndef GATES
    // the core's flip-flops lose their state once its supply is cut. they go unknown, the state
    // register to a state other than its reset state, and the pd synchroniser to low, the value that
    // moves the state machine, until the release resets them. the gate netlist names its flip-flops
    // otherwise, so this runs on the rtl only.
    always @(posedge sleep) begin
        #(PERIOD / 100);
        if (sleep === 1'b1) begin
            force dut.core.state = dut.core.state.last();
            force dut.core.count = 'x;
            force dut.core.pd_meta = 1'b0;
            force dut.core.pd_sync = 1'b0;
            force dut.core.powered = 1'bx;
            force dut.core.en_loop = 1'bx;
            force dut.core.copy = 1'bx;
            force dut.core.copy_late = 1'bx;
            force dut.core.isolate = 1'bx;
            force dut.core.preset = 1'bx;
            force dut.core.ready = 1'bx;
            release dut.core.state;
            release dut.core.count;
            release dut.core.pd_meta;
            release dut.core.pd_sync;
            release dut.core.powered;
            release dut.core.en_loop;
            release dut.core.copy;
            release dut.core.copy_late;
            release dut.core.isolate;
            release dut.core.preset;
            release dut.core.ready;
        end
    end
`endif

    // outputs that move while CLK is stopped
    always @(en_bias or en_filter or en_loop or copy_late or isolate or preset or ready or copy)
        if (!clock_running && rst_n === 1'b1) fail("an output moved while CLK was stopped");

    // sampling
    logic [REGISTERED-1:0] sampled, previous;
    int changes [0:REGISTERED-1];
    int changed_at [0:REGISTERED-1][0:HISTORY-1];
    logic changed_to [0:REGISTERED-1][0:HISTORY-1];
    int loop_isolated = 0;

    assign sampled = {copy, copy_late, ready, preset, isolate, en_loop, en_filter, en_bias};

    task automatic count_unknowns();
        if (reset_applied)
            for (int i = 0; i < REGISTERED; i++)
                if ($isunknown(sampled[i])) unknown_outputs++;
    endtask

    task automatic check_states();
        if (en_bias !== en_filter) fail("en_bias and en_filter differ");
        if (en_loop && !en_bias) fail("loop enabled without bias");
        if (preset && (en_loop || isolate || !en_bias)) fail("preset outside its step");
        if (ready && (!en_loop || isolate || preset)) fail("READY with the loop not running");
        if (copy && (!en_loop || isolate || preset)) fail("copy enabled outside the loop run");
        if (ready && (f0_error(vhold) > F0_TOLERANCE || f0_error(vhold) < -F0_TOLERANCE))
            fail($sformatf("READY with f0 off by %.2f %%", f0_error(vhold)));
        if (previous[EN_LOOP] && !en_loop && !previous[ISOLATE])
            fail("loop stopped before C_int was isolated");
        if (previous[ISOLATE] && !isolate && en_loop && !previous[EN_BIAS])
            fail("loop restarted before the filters were biased");
        if (previous[ISOLATE] && !isolate && en_loop && loop_isolated < WAKE_CYCLES)
            fail($sformatf("loop connected after %0d cycles behind the isolation", loop_isolated));
        if (sleep && release_n) fail("core released while its supply is cut");
        if (sleep && sampled !== POWERED_DOWN) fail("outputs off their power-down values while the core is off");
    endtask

    always @(posedge clk) begin
        #(PERIOD / 8);
        count_unknowns();
        if (rst_n === 1'b1 && !$isunknown(sampled)) begin
            check_states();
            loop_isolated = en_loop && en_bias && isolate ? loop_isolated + 1 : 0;
            for (int i = 0; i < REGISTERED; i++)
                if (sampled[i] !== previous[i]) begin
                    if (changes[i] < HISTORY) begin
                        changed_at[i][changes[i]] = cycle;
                        changed_to[i][changes[i]] = sampled[i];
                    end
                    changes[i]++;
                end
        end
        previous = sampled;
    end

    always @(negedge clk) begin
        #(PERIOD / 8);
        count_unknowns();
        if (rst_n === 1'b1 && copy_late !== copy) fail("copy_late differs from copy in the low half");
    end

    // scenario helpers
    task automatic mark();
        for (int i = 0; i < REGISTERED; i++) changes[i] = 0;
        copies = 0;
        sleeps = 0;
        copy_first = -1;
        copy_last = -1;
        for (int i = 0; i < 1024; i++) copied_at[i] = 1'b0;
    endtask

    // lands in the middle of the high phase of the given cycle
    task automatic run_until(input int target);
        wait (cycle >= target);
        #(PERIOD / 4);
    endtask

    function automatic string name_of(input int which);
        case (which)
            EN_BIAS:   return "en_bias";
            EN_FILTER: return "en_filter";
            EN_LOOP:   return "en_loop";
            ISOLATE:   return "isolate";
            PRESET:    return "preset";
            READY:     return "ready";
            COPY_LATE: return "copy_late";
            COPY:      return "copy";
            default:   return "?";
        endcase
    endfunction

    task automatic expect_changes(input string step, input int which, input int count);
        if (changes[which] != count)
            fail($sformatf("%s: %s changed %0d times, expected %0d", step, name_of(which),
                           changes[which], count));
    endtask

    task automatic expect_edge(input string step, input int which, input int index,
                               input logic value, input int at);
        if (changes[which] <= index)
            fail($sformatf("%s: %s never went %0b", step, name_of(which), value));
        else if (changed_to[which][index] !== value || changed_at[which][index] != at)
            fail($sformatf("%s: %s went %0b at cycle %0d, expected %0b at cycle %0d", step,
                           name_of(which), changed_to[which][index], changed_at[which][index],
                           value, at));
    endtask

    task automatic expect_power(input string step, input int index, input logic value, input int at);
        expect_edge(step, EN_BIAS, index, value, at);
        expect_edge(step, EN_FILTER, index, value, at);
    endtask

    task automatic expect_outputs(input string step, input logic [REGISTERED-1:0] value);
        if (sampled !== value) fail($sformatf("%s: outputs %b, expected %b", step, sampled, value));
    endtask

    // copies at every edge from first to the present one
    task automatic expect_copies(input string step, input int first);
        if (copy_first != first || copy_last != cycle || copies != cycle - first + 1)
            fail($sformatf("%s: %0d copies at edges %0d to %0d, expected edges %0d to %0d", step,
                           copies, copy_first, copy_last, first, cycle));
    endtask

    task automatic expect_copy_count(input string step, input int first, input int last, input int count);
        int found = 0;
        for (int i = first; i <= last; i++) if (copied_at[i % 1024]) found++;
        if (found != count)
            fail($sformatf("%s: %0d copies at edges %0d to %0d, expected %0d", step, found, first, last,
                           count));
    endtask

    task automatic expect_no_copy(input string step);
        if (copies != 0) fail($sformatf("%s: %0d copies, expected none", step, copies));
    endtask

    task automatic expect_sleep(input string step, input logic value, input int count);
        if (sleep !== value || sleeps != count)
            fail($sformatf("%s: supply of the core %s after %0d cuts, expected %s after %0d", step,
                           sleep ? "cut" : "on", sleeps, value ? "cut" : "on", count));
    endtask

    task automatic expect_held(input string step, input real value);
        if (vhold != value) fail($sformatf("%s: VHOLD moved from %.6f to %.6f V", step, value, vhold));
    endtask

    // lock count whose loop run starts at the given edge
    task automatic check_lock(input string step, input int loop_start);
        expect_edge(step, COPY_LATE, 0, 1'b1, loop_start + 1);
        expect_changes(step, COPY_LATE, 1);
        expect_edge(step, COPY, 0, 1'b1, loop_start);
        expect_changes(step, COPY, 1);
        expect_edge(step, READY, 0, 1'b1, loop_start + LOCK_CYCLES);
        expect_changes(step, READY, 1);
        expect_copy_count(step, loop_start + 1, loop_start + LOCK_CYCLES, LOCK_CYCLES);
        expect_copies(step, loop_start + 1);
    endtask

    // full acquisition whose first step (bias and preset) is at edge start
    task automatic check_acquisition(input string step, input int start);
        run_until(start + PRESET_CYCLES + LOCK_CYCLES + 2);
        expect_power(step, 0, 1'b1, start);
        expect_changes(step, EN_BIAS, 1);
        expect_edge(step, PRESET, 0, 1'b1, start);
        expect_edge(step, PRESET, 1, 1'b0, start + PRESET_CYCLES);
        expect_changes(step, PRESET, 2);
        expect_edge(step, EN_LOOP, 0, 1'b1, start + PRESET_CYCLES);
        expect_changes(step, EN_LOOP, 1);
        check_lock(step, start + PRESET_CYCLES);
    endtask

    // power-down entry, PD raised in cycle start
    task automatic check_entry(input string step, input int start, input bit locked);
        expect_edge(step, ISOLATE, 0, 1'b1, start + 3);
        expect_power(step, 0, 1'b0, start + 4);
        expect_edge(step, EN_LOOP, 0, 1'b0, start + 4);
        expect_edge(step, COPY, 0, 1'b0, start + 3);
        expect_edge(step, COPY_LATE, 0, 1'b0, start + 4);
        expect_copy_count(step, start + 1, start + 3, 3);
        expect_copy_count(step, start + 4, start + 5 + WAKE_CYCLES, 0);
        if (locked) expect_edge(step, READY, 0, 1'b0, start + 3);
        else expect_changes(step, READY, 0);
    endtask

    // wake-up with a valid held value, PD released in cycle start
    task automatic check_wake(input string step, input int start);
        int wake = start + 3;
        int loop_start = wake + WAKE_CYCLES;
        real held = vhold;
        real held_int = vctrl;

        run_until(loop_start);
        expect_held(step, held);
        if (vctrl != held_int)
            fail($sformatf("%s: C_int moved from %.6f to %.6f V behind the isolation", step, held_int, vctrl));
        run_until(loop_start + LOCK_CYCLES + 2);
        expect_power(step, 0, 1'b1, wake);
        expect_changes(step, EN_BIAS, 1);
        expect_edge(step, EN_LOOP, 0, 1'b1, wake);
        expect_changes(step, EN_LOOP, 1);
        expect_edge(step, ISOLATE, 0, 1'b0, loop_start);
        expect_changes(step, ISOLATE, 1);
        expect_changes(step, PRESET, 0);
        check_lock(step, loop_start);
    endtask

    int start, loop_start;
    string step;
    real held;
    real rails [2] = '{RAIL, 0.0};
    int wait_cycles [2] = '{1, WAKE_CYCLES};

    initial begin
        for (int i = 0; i < REGISTERED; i++) changes[i] = 0;
        previous = '0;

        // reset with CLK low, then outputs checked from the first sample
        #(PERIOD / 8);
        rst_n = 1'b0;
        reset_applied = 1'b1;
        #1;
        count_unknowns();
        run_until(3);
        expect_outputs("reset", POWERED_DOWN);

        // acquisition after reset
        mark();
        start = cycle;
        rst_n = 1'b1;
        check_acquisition("acquisition", start + 3);

        // entry from lock
        run_until(cycle + 5);
        mark();
        start = cycle;
        pd = 1'b1;
        run_until(start + 40);
        check_entry("entry", start, 1'b1);
        expect_outputs("power-down", POWERED_DOWN);
        expect_sleep("power-down", 1'b1, 1);
        held = vhold;

        // wake-up
        mark();
        start = cycle;
        pd = 1'b0;
        check_wake("wake-up", start);
        expect_sleep("wake-up", 1'b0, 0);
        if (f0_error(held) > F0_TOLERANCE || f0_error(held) < -F0_TOLERANCE)
            fail("power-down held an untuned value");

        // CLK stopped low four edges after PD
        run_until(cycle + 5);
        mark();
        start = cycle;
        pd = 1'b1;
        run_until(start + 4);
        @(negedge clk);
        clock_running = 1'b0;
        held = vhold;
        #(50 * PERIOD);
        expect_outputs("clock stopped after PD", POWERED_DOWN);
        expect_sleep("clock stopped after PD", 1'b1, 1);
        expect_held("clock stopped after PD", held);
        clock_running = 1'b1;
        run_until(cycle + 10);
        check_entry("clock stopped after PD", start, 1'b1);
        mark();
        start = cycle;
        pd = 1'b0;
        check_wake("wake-up after clock stop", start);

        // CLK stopped high after the fourth edge after PD, so the core keeps its supply until the next falling edge
        run_until(cycle + 5);
        mark();
        start = cycle;
        pd = 1'b1;
        run_until(start + 4);
        clock_running = 1'b0;
        held = vhold;
        #(50 * PERIOD);
        expect_outputs("clock stopped high after PD", POWERED_DOWN);
        expect_sleep("clock stopped high after PD", 1'b0, 0);
        expect_held("clock stopped high after PD", held);
        clock_running = 1'b1;
        @(negedge clk);
        #(PERIOD / 8);
        expect_sleep("clock restarted after PD", 1'b1, 1);
        run_until(cycle + 10);
        check_entry("clock stopped high after PD", start, 1'b1);
        mark();
        start = cycle;
        pd = 1'b0;
        check_wake("wake-up after a stop high", start);

        // PD pulses that end before the entry does
        for (int length = 1; length <= 2; length++) begin
            step = $sformatf("%0d-cycle PD", length);
            run_until(cycle + 5);
            mark();
            start = cycle;
            loop_start = start + 5 + WAKE_CYCLES;
            pd = 1'b1;
            run_until(start + length);
            pd = 1'b0;
            run_until(loop_start + LOCK_CYCLES + 2);
            check_entry(step, start, 1'b1);
            expect_power(step, 1, 1'b1, start + 5);
            expect_edge(step, EN_LOOP, 1, 1'b1, start + 5);
            expect_edge(step, ISOLATE, 1, 1'b0, loop_start);
            expect_edge(step, COPY_LATE, 1, 1'b1, loop_start + 1);
            expect_edge(step, COPY, 1, 1'b1, loop_start);
            expect_edge(step, READY, 1, 1'b1, loop_start + LOCK_CYCLES);
            expect_copy_count(step, loop_start + 1, loop_start + LOCK_CYCLES, LOCK_CYCLES);
            expect_copy_count(step, start + 1, cycle, 3 + cycle - loop_start);
            expect_sleep(step, 1'b0, 0);
        end

        // PD during the wake wait, at its first and its last cycle, then a preset at the next wake-up
        foreach (wait_cycles[i]) begin
            step = $sformatf("PD in cycle %0d of the wake wait", wait_cycles[i]);
            run_until(cycle + 5);
            pd = 1'b1;
            run_until(cycle + 20);
            mark();
            start = cycle;
            pd = 1'b0;
            run_until(start + wait_cycles[i]);
            pd = 1'b1;
            run_until(start + wait_cycles[i] + 20);
            expect_power(step, 0, 1'b1, start + 3);
            expect_power(step, 1, 1'b0, start + wait_cycles[i] + 4);
            expect_edge(step, EN_LOOP, 0, 1'b1, start + 3);
            expect_edge(step, EN_LOOP, 1, 1'b0, start + wait_cycles[i] + 4);
            expect_changes(step, ISOLATE, 0);
            expect_changes(step, COPY_LATE, 0);
            expect_changes(step, COPY, 0);
            expect_changes(step, READY, 0);
            expect_no_copy(step);
            mark();
            start = cycle;
            pd = 1'b0;
            check_acquisition($sformatf("wake-up after %s", step), start + 3);
            expect_edge($sformatf("wake-up after %s", step), ISOLATE, 0, 1'b0, start + 3);
        end

        // PD during the acquisition of a wake-up, then a preset at the next wake-up
        run_until(cycle + 5);
        pd = 1'b1;
        run_until(cycle + 20);
        step = "PD during wake-up acquisition";
        mark();
        start = cycle;
        pd = 1'b0;
        loop_start = start + 3 + WAKE_CYCLES;
        run_until(loop_start + 1);
        pd = 1'b1;
        run_until(loop_start + 20);
        expect_power(step, 0, 1'b1, start + 3);
        expect_power(step, 1, 1'b0, loop_start + 5);
        expect_edge(step, EN_LOOP, 0, 1'b1, start + 3);
        expect_edge(step, EN_LOOP, 1, 1'b0, loop_start + 5);
        expect_edge(step, ISOLATE, 0, 1'b0, loop_start);
        expect_edge(step, ISOLATE, 1, 1'b1, loop_start + 4);
        expect_edge(step, COPY_LATE, 0, 1'b1, loop_start + 1);
        expect_edge(step, COPY_LATE, 1, 1'b0, loop_start + 5);
        expect_edge(step, COPY, 0, 1'b1, loop_start);
        expect_edge(step, COPY, 1, 1'b0, loop_start + 4);
        expect_changes(step, READY, 0);
        expect_copy_count(step, start + 1, cycle, 4);
        expect_copy_count(step, loop_start + 1, loop_start + 4, 4);
        mark();
        start = cycle;
        pd = 1'b0;
        check_acquisition("wake-up after PD during wake-up acquisition", start + 3);
        expect_edge("wake-up after PD during wake-up acquisition", ISOLATE, 0, 1'b0, start + 3);

        // long power-down that leaves both capacitors at a rail, then the full count from there
        foreach (rails[i]) begin
            run_until(cycle + 5);
            mark();
            start = cycle;
            pd = 1'b1;
            run_until(start + 20);
            check_entry($sformatf("power-down to %.1f V", rails[i]), start, 1'b1);
            leak_to(rails[i]);
            mark();
            start = cycle;
            pd = 1'b0;
            check_wake($sformatf("wake-up from %.1f V", rails[i]), start);
        end

        // CLK stopped high while locked
        run_until(cycle + 5);
        mark();
        clock_running = 1'b0;
        held = vhold;
        #(25 * PERIOD);
        expect_outputs("clock stopped high", 8'b11100111);
        expect_held("clock stopped high", held);
        expect_no_copy("clock stopped high");
        clock_running = 1'b1;
        run_until(cycle + 5);

        // reset in the low half while copy is high, which clears the outputs and the held flag at once
        @(negedge clk);
        #(PERIOD / 8);
        if (copy !== 1'b1) fail("copy low while locked");
        mark();
        rst_n = 1'b0;
        #1;
        expect_outputs("reset while locked", POWERED_DOWN);
        run_until(cycle + 3);
        expect_no_copy("reset while locked");
        mark();
        start = cycle;
        rst_n = 1'b1;

        // PD during the first acquisition needs the full acquisition again
        run_until(start + 3 + PRESET_CYCLES + 10);
        mark();
        start = cycle;
        pd = 1'b1;
        run_until(start + 20);
        check_entry("PD during acquisition", start, 1'b0);
        mark();
        start = cycle;
        pd = 1'b0;
        check_acquisition("acquisition after PD during acquisition", start + 3);
        expect_edge("acquisition after PD during acquisition", ISOLATE, 0, 1'b0, start + 3);

        // PD during the preset of a first acquisition
        rst_n = 1'b0;
        run_until(cycle + 3);
        mark();
        start = cycle;
        rst_n = 1'b1;
        run_until(start + 3);
        pd = 1'b1;
        run_until(start + 20);
        expect_power("PD during preset", 0, 1'b1, start + 3);
        expect_edge("PD during preset", PRESET, 0, 1'b1, start + 3);
        expect_edge("PD during preset", PRESET, 1, 1'b0, start + 6);
        expect_edge("PD during preset", ISOLATE, 0, 1'b0, start + 3);
        expect_edge("PD during preset", ISOLATE, 1, 1'b1, start + 6);
        expect_sleep("PD during preset", 1'b1, 1);
        expect_power("PD during preset", 1, 1'b0, start + 7);
        expect_changes("PD during preset", EN_LOOP, 0);
        expect_changes("PD during preset", COPY_LATE, 0);
        expect_changes("PD during preset", COPY, 0);
        expect_no_copy("PD during preset");
        mark();
        start = cycle;
        pd = 1'b0;
        check_acquisition("acquisition after PD during preset", start + 3);

        // PD held through reset
        run_until(cycle + 5);
        rst_n = 1'b0;
        pd = 1'b1;
        run_until(cycle + 3);
        mark();
        start = cycle;
        rst_n = 1'b1;
        run_until(start + 20);
        expect_outputs("PD through reset", POWERED_DOWN);
        expect_sleep("PD through reset", 1'b1, 1);
        expect_changes("PD through reset", EN_BIAS, 0);
        mark();
        start = cycle;
        pd = 1'b0;
        check_acquisition("acquisition after PD through reset", start + 3);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
