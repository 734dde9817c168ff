`timescale 1ns / 1fs
// moolo model bench: the LO model at one corner's fitted parameters, in lo_params.svh of the run folder
module model_tb;
    parameter real VIN = 3.3;                   // the corner's supply
    parameter real RIPPLE = 0.02;               // V, amplitude of the sine on VIN
    parameter real RIPPLE_HZ = 1.0e6;
    localparam real PERIOD = 1.0e3 / 16.368;
    localparam int  RIPPLE_PERIODS = 8;
    localparam int  LO_EDGES = 2000;
    localparam real SAMPLE = 0.5;               // ns

    logic en_ldo = 1'b0;
    logic ref_fast = 1'b0;
    logic en_core = 1'b0;
    logic vb_fast = 1'b0;
    logic [7:0] code = 8'd128;
    real vin = VIN;
    real vctrl = 0.9;
    real vddc, amplitude, f_lo;
    logic amp_ok, lo_ip, lo_in, lo_qp, lo_qn;

    moolo_lo_model #(
`include "lo_params.svh"
    ) lo (
        .vin, .en_ldo, .ref_fast, .en_core, .vb_fast, .code, .vctrl,
        .vddc, .amplitude, .f_lo, .amp_ok, .lo_ip, .lo_in, .lo_qp, .lo_qn
    );

    // VDDC settles after a step on VIN within ten time constants of its slow path. The LO would take
    // ten of VB's filter as well, so it is recorded only at the corner's VIN, where VIN never moved.
    real settle;
    initial settle = 10.0e9 / (2.0 * 3.141592653589793 * lo.RIPPLE_CORNER_HZ);

    // LO_IP's rising edges into the open file
    integer edge_file = 0;
    always @(posedge lo_ip) if (edge_file != 0) $fdisplay(edge_file, "%.6f", $realtime);

    task automatic record(string name, int count);
        edge_file = $fopen(name, "w");
        repeat (count) @(posedge lo_ip);
        $fclose(edge_file);
        edge_file = 0;
    endtask

    // VDDC over the first two microseconds from EN_LDO
    localparam real T_EN_LDO = 100.0;
    integer wake_file = 0;
    always #(SAMPLE) if (wake_file != 0) $fdisplay(wake_file, "%.3f %.9f", $realtime, vddc);

    initial begin
        #(T_EN_LDO) wake_file = $fopen("wake.txt", "w");
        #2000 $fclose(wake_file);
        wake_file = 0;
    end

    // A model that never raises AMP_OK would run forever.
    initial begin
        #(T_EN_LDO + 100 * PERIOD);
        if (amp_ok !== 1'b1) $fatal(1, "no AMP_OK within 100 REFCLK cycles of EN_LDO");
    end

    real t_core;
    real t_ripple;
    int  outputs_on;

    initial begin
        // the sequencer's wake
        #(T_EN_LDO);
        $display("en_ldo_ns = %.3f", $realtime);
        en_ldo = 1'b1;
        ref_fast = 1'b1;
        #(3 * PERIOD) ref_fast = 1'b0;
        #(PERIOD);
        en_core = 1'b1;
        vb_fast = 1'b1;
        t_core = $realtime;
        fork
            #(2 * PERIOD) vb_fast = 1'b0;
            @(posedge amp_ok) $display("amp_ok_ns = %.3f", $realtime - t_core);
        join

        // settled LO at the corner's VIN, then VDDC at 3.3 V
        #1000;
        $display("vddc_corner = %.9f", vddc);
        $display("amp_v = %.6f", amplitude);
        record("edges_corner.txt", LO_EDGES);
        vin = 3.3;
        #(settle);
        $display("vddc_3v3 = %.9f", vddc);

        // ripple on VIN from a zero crossing, the LO recorded over whole ripple periods once VIN's slow path has settled
        vin = VIN;
        #(settle);
        t_ripple = $realtime;
        fork
            forever #(SAMPLE) vin = VIN + RIPPLE * $sin(2.0 * 3.141592653589793 * RIPPLE_HZ * ($realtime - t_ripple) * 1e-9);
            begin
                #(settle);
                edge_file = $fopen("edges_ripple.txt", "w");
                #(RIPPLE_PERIODS * 1.0e9 / RIPPLE_HZ);
                $fclose(edge_file);
                edge_file = 0;
            end
        join_any
        disable fork;
        vin = VIN;

        // power-down
        en_ldo = 1'b0;
        en_core = 1'b0;
        #1;
        outputs_on = (vddc != 0.0) + (amplitude != 0.0) + (f_lo != 0.0) + (amp_ok !== 1'b0)
                     + (lo_ip !== 1'b0) + (lo_in !== 1'b0) + (lo_qp !== 1'b0) + (lo_qn !== 1'b0);
        $display("power_down_outputs = %0d", outputs_on);
        $finish;
    end
endmodule
