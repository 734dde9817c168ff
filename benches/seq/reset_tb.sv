`timescale 1ns / 1ps
// Reset and random-start test of the sequencer. The flops power up unknown with PD high, as while VDDL
// ramps, and every output must be known with REFCLK stopped; then the sequencer is started from random
// flop states with PD low and must never claim an LO or run the core without the regulator.
module seq_reset_tb;
    localparam real PERIOD = 1.0e3 / 16.368;
    localparam int  STARTS = 64;
    localparam int  SEED = 7;

    logic refclk = 1'b0;
    logic clock_on = 1'b0;
    logic pd;
    logic amp_ok = 1'b0;
    logic en_ldo, ref_fast, en_core, vb_fast, lo_ready;

    moolo_seq sequencer (.refclk, .pd, .amp_ok, .en_ldo, .ref_fast, .en_core, .vb_fast, .lo_ready);

    always #(PERIOD / 2) if (clock_on) refclk = ~refclk;

    int unknown = 0;
    int unsafe = 0;
    int seed = SEED;
    logic [4:0] outputs;
    logic [2:0] state_value, count_value;
    logic [1:0] release_value, amp_value;
    logic [3:0] enable_value;

    task automatic count_unknown(string when);
        outputs = {en_ldo, ref_fast, en_core, vb_fast, lo_ready};
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown++;
                $display("unknown output %0d %s", bit_index, when);
            end
    endtask

    // enables that no state may give: the core or a fast switch without the regulator, LO_READY without
    // the core, or either fast switch with the other stage's enable
    task automatic check_safe(string when);
        if ((en_core && !en_ldo) || (ref_fast && !en_ldo) || (vb_fast && !en_core) || (lo_ready && !en_core)
            || (ref_fast && en_core) || ((^{en_ldo, ref_fast, en_core, vb_fast, lo_ready}) === 1'bx)) begin
            unsafe++;
            $display("unsafe outputs %b %s", {en_ldo, ref_fast, en_core, vb_fast, lo_ready}, when);
        end
    endtask

    initial begin
        // power-up: PD rises with VDDL, REFCLK stopped, every flop unknown
        #1 pd = 1'b1;
        #5;
        count_unknown("under PD with REFCLK stopped");
        clock_on = 1'b1;
        repeat (3) @(posedge refclk);
        #1;
        count_unknown("under PD with REFCLK running");
        @(negedge refclk) pd = 1'b0;
        repeat (12) begin
            @(posedge refclk);
            #1;
            count_unknown("after PD release");
        end
        amp_ok = 1'b1;
        repeat (6) @(posedge refclk);
        #1;
        count_unknown("with AMP_OK high");
        if (!lo_ready) begin
            unsafe++;
            $display("no LO_READY after a clean start");
        end

        // random flop states with PD low
        for (int start = 0; start < STARTS; start++) begin
            @(negedge refclk);
            state_value = $urandom(seed) % 8;
            count_value = $urandom(seed) % 8;
            release_value = $urandom(seed) % 4;
            amp_value = $urandom(seed) % 4;
            enable_value = $urandom(seed) % 16;
            seed = seed + 1;
            amp_ok = 1'b0;
            $deposit(sequencer.state, state_value);
            $deposit(sequencer.count, count_value);
            $deposit(sequencer.release_sync, release_value);
            $deposit(sequencer.amp_sync, amp_value);
            $deposit(sequencer.en_ldo, enable_value[3]);
            $deposit(sequencer.ref_fast, enable_value[2]);
            $deposit(sequencer.en_core, enable_value[1]);
            $deposit(sequencer.vb_fast, enable_value[0]);

            // AMP_OK low: after the synchroniser has flushed, no LO_READY and only safe enables
            repeat (3) @(posedge refclk);
            #1;
            repeat (10) begin
                check_safe($sformatf("from state %b, AMP_OK low", state_value));
                if (lo_ready) begin
                    unsafe++;
                    $display("LO_READY with AMP_OK low, from state %b", state_value);
                end
                @(posedge refclk);
                #1;
            end

            // AMP_OK high: the sequencer must reach LO_READY
            amp_ok = 1'b1;
            repeat (12) @(posedge refclk);
            #1;
            check_safe($sformatf("from state %b, AMP_OK high", state_value));
            if (!lo_ready) begin
                unsafe++;
                $display("no LO_READY from state %b", state_value);
            end

            // PD clears everything at once, with REFCLK running
            pd = 1'b1;
            #1;
            if ({en_ldo, ref_fast, en_core, vb_fast, lo_ready} !== 5'b0) begin
                unsafe++;
                $display("PD leaves outputs %b", {en_ldo, ref_fast, en_core, vb_fast, lo_ready});
            end
            @(negedge refclk) pd = 1'b0;
        end

        $display("unknown_outputs = %0d", unknown);
        $display("unsafe_starts = %0d", unsafe);
        $display("random_starts = %0d", STARTS);
        $finish;
    end
endmodule
