`timescale 1ns / 1ps
// moolo power-up sequencer
//
// The sequencer wakes the LO in order on REFCLK: first the regulator with its reference filter
// shorted, then the core with the VB filter shorted, and then it waits for the amplitude flag.
// PD clears every flop at once, so the enables drop even with REFCLK stopped, and its release and
// AMP_OK each pass a two-flop synchroniser. LO_READY needs both the READY state and the
// synchronised AMP_OK, so a flop that powers up in READY cannot claim an LO that is not there.
module moolo_seq (
    input  logic refclk,
    input  logic pd,
    input  logic amp_ok,
    output logic en_ldo,
    output logic ref_fast,
    output logic en_core,
    output logic vb_fast,
    output logic lo_ready
);

    typedef enum logic [2:0] {
        OFF        = 3'b000,
        LDO_START  = 3'b001,
        CORE_START = 3'b011,
        READY      = 3'b111
    } state_t;

    localparam logic [2:0] LDO_CYCLES = 3'd4;
    localparam logic [2:0] REF_FAST_CYCLES = 3'd3;
    localparam logic [2:0] VB_HOLD_CYCLES = 3'd7;

    logic [1:0] release_sync;
    logic [1:0] amp_sync;
    logic       awake;
    logic       amp_ok_synced;
    state_t     state, next_state;
    logic [2:0] count, next_count;

    // synchronisers
    always_ff @(posedge refclk or posedge pd)
        if (pd) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};

    always_ff @(posedge refclk or posedge pd)
        if (pd) amp_sync <= 2'b00;
        else    amp_sync <= {amp_sync[0], amp_ok};

    assign awake = release_sync[1];
    assign amp_ok_synced = amp_sync[1];

    // next state
    always_comb begin
        next_state = state;
        next_count = (count == 3'd7) ? count : count + 3'd1;
        case (state)
            OFF: begin
                next_count = 3'd0;
                if (awake) next_state = LDO_START;
            end
            LDO_START:
                if (count >= LDO_CYCLES - 3'd1) begin
                    next_state = CORE_START;
                    next_count = 3'd0;
                end
            CORE_START:
                if (amp_ok_synced) begin
                    next_state = READY;
                    next_count = 3'd0;
                end
            READY: ;
            default: begin
                next_state = OFF;
                next_count = 3'd0;
            end
        endcase
        if (!awake) begin
            next_state = OFF;
            next_count = 3'd0;
        end
    end

    always_ff @(posedge refclk or posedge pd)
        if (pd) begin
            state <= OFF;
            count <= 3'd0;
        end else begin
            state <= next_state;
            count <= next_count;
        end

    // Registered enables, decoded from the next state so they change with it and never glitch.
    // VB_FAST stays on through CORE_START and the first cycles of READY: the tank's bias network
    // settles with a time constant of about 100 ns after the start, and while VB_FAST is on that
    // charge goes to the replica instead of moving VB and the LO frequency.
    always_ff @(posedge refclk or posedge pd)
        if (pd) begin
            en_ldo   <= 1'b0;
            ref_fast <= 1'b0;
            en_core  <= 1'b0;
            vb_fast  <= 1'b0;
        end else begin
            en_ldo   <= next_state != OFF;
            ref_fast <= next_state == LDO_START && next_count < REF_FAST_CYCLES;
            en_core  <= next_state == CORE_START || next_state == READY;
            vb_fast  <= next_state == CORE_START || (next_state == READY && next_count < VB_HOLD_CYCLES);
        end

    assign lo_ready = state == READY && amp_ok_synced && en_core;

endmodule
