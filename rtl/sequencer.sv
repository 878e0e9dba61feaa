`timescale 1ns / 1ps

module sequencer_core #(
    parameter int LOCK_CYCLES   = 64,
    parameter int PRESET_CYCLES = 4,
    parameter int WAKE_CYCLES   = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic release_n,
    input  logic pd,
    input  logic held_valid,
    output logic held_valid_next,
    output logic sleep_request,
    output logic en_bias,
    output logic en_filter,
    output logic en_loop,
    output logic copy,
    output logic copy_late,
    output logic isolate,
    output logic preset,
    output logic ready
);

    localparam int WAIT_LONGEST = PRESET_CYCLES > WAKE_CYCLES ? PRESET_CYCLES : WAKE_CYCLES;
    localparam int LONGEST = LOCK_CYCLES > WAIT_LONGEST ? LOCK_CYCLES : WAIT_LONGEST;
    localparam int COUNT_WIDTH = LONGEST > 1 ? $clog2(LONGEST) : 1;

    localparam logic [COUNT_WIDTH-1:0] LOCK_LOAD   = COUNT_WIDTH'(LOCK_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] PRESET_LOAD = COUNT_WIDTH'(PRESET_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] WAKE_LOAD   = COUNT_WIDTH'(WAKE_CYCLES - 1);

    typedef enum logic [2:0] {
        POWERED_DOWN,
        PRESETTING,
        ACQUIRING,
        LOCKED,
        ISOLATING,
        WAKING
    } state_t;

    // power-down synchroniser
    // its reset lifts as the supply returns, two rising edges before the rest of the core's
    logic pd_meta, pd_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {pd_sync, pd_meta} <= 2'b00;
        else        {pd_sync, pd_meta} <= {pd_meta, pd};

    // next state, kept binary for the fewest flip-flops
    (* fsm_encoding = "none" *) state_t state;
    state_t state_next;
    logic [COUNT_WIDTH-1:0] count, count_next;

    always_comb begin
        state_next = state;
        count_next = count;

        case (state)
            PRESETTING:
                if (pd_sync) begin
                    state_next = ISOLATING;
                end else if (count == '0) begin
                    state_next = ACQUIRING;
                    count_next = LOCK_LOAD;
                end else begin
                    count_next = count - 1'b1;
                end

            ACQUIRING:
                if (pd_sync)            state_next = ISOLATING;
                else if (count == '0)   state_next = LOCKED;
                else                    count_next = count - 1'b1;

            LOCKED:
                if (pd_sync) state_next = ISOLATING;

            // the entry always runs to the end, so every wake-up starts from one state
            ISOLATING:
                state_next = POWERED_DOWN;

            POWERED_DOWN:
                if (!pd_sync) begin
                    if (held_valid) begin
                        state_next = WAKING;
                        count_next = WAKE_LOAD;
                    end else begin
                        state_next = PRESETTING;
                        count_next = PRESET_LOAD;
                    end
                end

            // the held value may have leaked to a rail in a long power-down, so the full count runs
            WAKING:
                if (pd_sync) begin
                    state_next = ISOLATING;
                end else if (count == '0) begin
                    state_next = ACQUIRING;
                    count_next = LOCK_LOAD;
                end else begin
                    count_next = count - 1'b1;
                end

            default:
                state_next = POWERED_DOWN;
        endcase
    end

    // registered outputs
    logic powered, powered_next;
    logic en_loop_next, copy_next, isolate_next, preset_next, ready_next;

    always_comb begin
        powered_next = 1'b0;
        en_loop_next = 1'b0;
        isolate_next = 1'b0;
        preset_next  = 1'b0;
        ready_next   = 1'b0;

        case (state_next)
            PRESETTING: begin
                powered_next = 1'b1;
                preset_next  = 1'b1;
            end
            ACQUIRING: begin
                powered_next = 1'b1;
                en_loop_next = 1'b1;
            end
            LOCKED: begin
                powered_next = 1'b1;
                en_loop_next = 1'b1;
                ready_next   = 1'b1;
            end
            // the loop holds for this cycle, because C_int is cut off before it stops
            ISOLATING: begin
                powered_next = 1'b1;
                en_loop_next = en_loop;
                isolate_next = 1'b1;
            end
            POWERED_DOWN:
                isolate_next = 1'b1;
            // the loop integrator biases up behind the isolation while the filters run from VHOLD
            WAKING: begin
                powered_next = 1'b1;
                en_loop_next = 1'b1;
                isolate_next = 1'b1;
            end
            default: ;
        endcase
    end

    // copy enable; the logic wrapper gates it with the low clock phase
    assign copy_next = en_loop_next & ~isolate_next;

    // the reset state is the power-down state, so the outputs hold their power-down values while the
    // supply returns and the isolation lifts without a step
    always_ff @(posedge clk or negedge release_n)
        if (!release_n) begin
            state   <= POWERED_DOWN;
            count   <= '0;
            powered <= 1'b0;
            en_loop <= 1'b0;
            copy    <= 1'b0;
            isolate <= 1'b1;
            preset  <= 1'b0;
            ready   <= 1'b0;
        end else begin
            state   <= state_next;
            count   <= count_next;
            powered <= powered_next;
            en_loop <= en_loop_next;
            copy    <= copy_next;
            isolate <= isolate_next;
            preset  <= preset_next;
            ready   <= ready_next;
        end

    // held-value flag, kept in the always-on part
    // cleared at every wake-up, so a power-down before the next lock leaves it clear
    always_comb
        if (state_next == LOCKED)
            held_valid_next = 1'b1;
        else if (state == POWERED_DOWN && state_next != POWERED_DOWN)
            held_valid_next = 1'b0;
        else
            held_valid_next = held_valid;

    assign sleep_request = state == POWERED_DOWN && pd_sync;

    // copy as it stood at the last falling edge, for the transfer phase of the hold, so it changes
    // only while that phase is off and every transfer follows a sample
    always_ff @(negedge clk or negedge release_n)
        if (!release_n) copy_late <= 1'b0;
        else            copy_late <= copy;

    // bias and filters switch together in every sequence, so one register drives both
    assign en_bias   = powered;
    assign en_filter = powered;

endmodule


// always-on part: the held-value flag, the supply switch of the core and the release of its reset
module sequencer_aon (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic sleep_request,
    input  logic held_valid_next,
    output logic held_valid,
    output logic clk_core,
    output logic core_reset_n,
    output logic release_n,
    output logic sleep
);

    // the core's outputs float while its supply is cut, so they are read only while it is released
    logic request, release_meta;

    assign request = sleep_request & release_n;

    // switched at falling edges, so the core's clock is gated only while it is low. pd is sampled
    // without a second stage, because half a period leaves ample time for the flip-flop to settle.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) sleep <= 1'b0;
        else        sleep <= pd & (sleep | request);

    assign clk_core = clk & ~sleep;

    // two rising edges after the supply returns, which also synchronises the release of rst_n.
    // these flip-flops share the core's gated clock, so the release never races its edge.
    assign core_reset_n = rst_n & ~sleep;

    always_ff @(posedge clk_core or negedge core_reset_n)
        if (!core_reset_n) {release_n, release_meta} <= 2'b00;
        else               {release_n, release_meta} <= {release_meta, 1'b1};

    always_ff @(posedge clk_core or negedge rst_n)
        if (!rst_n)         held_valid <= 1'b0;
        else if (release_n) held_valid <= held_valid_next;

endmodule

module sequencer #(
    parameter int LOCK_CYCLES   = 64,
    parameter int PRESET_CYCLES = 4,
    parameter int WAKE_CYCLES   = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic en_bias,
    output logic en_filter,
    output logic en_loop,
    output logic copy,
    output logic copy_late,
    output logic isolate,
    output logic preset,
    output logic ready,
    output logic release_n,
    output logic sleep
);

    logic clk_core, core_reset_n, held_valid, held_valid_next, sleep_request;

    sequencer_aon aon (
        .clk, .rst_n, .pd, .sleep_request, .held_valid_next, .held_valid, .clk_core, .core_reset_n, .release_n,
        .sleep
    );

    sequencer_core #(
        .LOCK_CYCLES(LOCK_CYCLES),
        .PRESET_CYCLES(PRESET_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES)
    ) core (
        .clk(clk_core), .rst_n(core_reset_n), .release_n, .pd, .held_valid, .held_valid_next, .sleep_request,
        .en_bias, .en_filter, .en_loop, .copy, .copy_late, .isolate, .preset, .ready
    );

endmodule
