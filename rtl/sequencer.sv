`timescale 1ns / 1ps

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
    output logic ready
);

    localparam int WAIT_LONGEST = PRESET_CYCLES > WAKE_CYCLES ? PRESET_CYCLES : WAKE_CYCLES;
    localparam int LONGEST = LOCK_CYCLES > WAIT_LONGEST ? LOCK_CYCLES : WAIT_LONGEST;
    localparam int COUNT_WIDTH = LONGEST > 1 ? $clog2(LONGEST) : 1;

    localparam logic [COUNT_WIDTH-1:0] LOCK_LOAD   = COUNT_WIDTH'(LOCK_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] PRESET_LOAD = COUNT_WIDTH'(PRESET_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] WAKE_LOAD   = COUNT_WIDTH'(WAKE_CYCLES - 1);

    typedef enum logic [2:0] {
        IDLE,
        PRESETTING,
        ACQUIRING,
        LOCKED,
        ISOLATING,
        POWERED_DOWN,
        WAKING
    } state_t;

    // reset synchroniser
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
        else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

    // power-down synchroniser
    logic pd_meta, pd_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {pd_sync, pd_meta} <= 2'b00;
        else        {pd_sync, pd_meta} <= {pd_meta, pd};

    // next state, kept binary because every flip-flop leaks through power-down
    (* fsm_encoding = "none" *) state_t state;
    state_t state_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic held_valid;

    always_comb begin
        state_next = state;
        count_next = count;

        case (state)
            IDLE:
                if (!pd_sync) begin
                    state_next = PRESETTING;
                    count_next = PRESET_LOAD;
                end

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
                state_next = IDLE;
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

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            state      <= IDLE;
            count      <= '0;
            held_valid <= 1'b0;
            powered    <= 1'b0;
            en_loop    <= 1'b0;
            copy       <= 1'b0;
            isolate    <= 1'b0;
            preset     <= 1'b0;
            ready      <= 1'b0;
        end else begin
            state   <= state_next;
            count   <= count_next;
            powered <= powered_next;
            en_loop <= en_loop_next;
            copy    <= copy_next;
            isolate <= isolate_next;
            preset  <= preset_next;
            ready   <= ready_next;

            // cleared at every wake-up, so a power-down before the next lock leaves it clear
            if (state_next == LOCKED)
                held_valid <= 1'b1;
            else if (state == POWERED_DOWN && state_next != POWERED_DOWN)
                held_valid <= 1'b0;
        end

    // copy as it stood at the last falling edge, for the transfer phase of the hold, so it changes
    // only while that phase is off and every transfer follows a sample
    always_ff @(negedge clk or negedge reset_sync_n)
        if (!reset_sync_n) copy_late <= 1'b0;
        else               copy_late <= copy;

    // bias and filters switch together in every sequence, so one register drives both
    assign en_bias   = powered;
    assign en_filter = powered;

endmodule
