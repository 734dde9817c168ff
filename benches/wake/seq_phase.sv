`timescale 1ns / 1ps
// Sequencer latencies at the worst REFCLK phase: PD release to EN_LDO, and AMP_OK to LO_READY.
// PD and AMP_OK move at every phase of the clock period in steps, and the longest wait is printed.
module seq_phase;
    localparam real PERIOD = 1.0e3 / 16.368;
    localparam int  STEPS = 200;

    logic refclk = 1'b0;
    logic pd = 1'b1;
    logic amp_ok = 1'b0;
    logic en_ldo, ref_fast, en_core, vb_fast, lo_ready;

    moolo_seq sequencer (.refclk, .pd, .amp_ok, .en_ldo, .ref_fast, .en_core, .vb_fast, .lo_ready);

    always #(PERIOD / 2) refclk = ~refclk;

    real edge_time, release_time, pd_worst, amp_worst, latency;
    int failures = 0;

    initial begin
        pd_worst = 0.0;
        amp_worst = 0.0;
        for (int step = 0; step < STEPS; step++) begin
            pd = 1'b1;
            amp_ok = 1'b0;
            repeat (3) @(posedge refclk);
            edge_time = $realtime;

            // the offset runs from just after one edge to just before the next
            #((step + 0.5) * PERIOD / STEPS);
            release_time = $realtime;
            pd = 1'b0;
            fork
                @(posedge en_ldo);
                #(10 * PERIOD) failures++;
            join_any
            disable fork;
            latency = $realtime - release_time;
            if (latency > pd_worst) pd_worst = latency;

            wait (en_core);
            repeat (2) @(posedge refclk);
            #((step + 0.5) * PERIOD / STEPS);
            release_time = $realtime;
            amp_ok = 1'b1;
            fork
                @(posedge lo_ready);
                #(10 * PERIOD) failures++;
            join_any
            disable fork;
            latency = $realtime - release_time;
            if (latency > amp_worst) amp_worst = latency;
        end
        $display("pd_latency_ns = %.4f", pd_worst);
        $display("amp_latency_ns = %.4f", amp_worst);
        $display("pd_latency_cycles = %.4f", pd_worst / PERIOD);
        $display("amp_latency_cycles = %.4f", amp_worst / PERIOD);
        $display("phase_failures = %0d", failures);
        $finish;
    end
endmodule
