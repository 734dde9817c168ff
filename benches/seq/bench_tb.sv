`timescale 1ns / 1fs
// Self-checking testbench of the sequencer driving the LO model at typical
module seq_bench_tb;
    localparam real PERIOD = 1.0e3 / 16.368;
    localparam int  SEED = 11;

    // the sequencer's counts, in REFCLK edges
    localparam int RELEASE_EDGES = 3;
    localparam int LDO_START_CYCLES = 4;
    localparam int REF_FAST_CYCLES = 3;
    localparam int AMP_SYNC_EDGES = 2;
    localparam int VB_HOLD_CYCLES = 7;

    // LO band at code 128 and VCTRL 0.9 V (1575.42 MHz within 2 %, as held on transistors) and the wake-up limit
    localparam real F_LOW = 1543.9e6;
    localparam real F_HIGH = 1606.9e6;
    localparam real WAKE_LIMIT_NS = 1000.0;

    localparam int PULSE_EDGES = 30;
    localparam int PULSE_REPEATS = 2;
    localparam int LOSSES = 12;
    localparam int LO_PERIODS = 16;

    logic refclk = 1'b0;
    logic clock_on = 1'b0;
    logic pd;
    logic amp_blocked = 1'b0;
    logic amp_ok_model, amp_ok;
    logic en_ldo, ref_fast, en_core, vb_fast, lo_ready;
    logic lo_ip, lo_in, lo_qp, lo_qn;
    logic [7:0] code = 8'd128;
    real vin = 3.3;
    real vctrl = 0.9;
    real vddc, amplitude, f_lo;

    moolo_seq sequencer (.refclk, .pd, .amp_ok, .en_ldo, .ref_fast, .en_core, .vb_fast, .lo_ready);

    moolo_lo_model lo (
        .vin, .en_ldo, .ref_fast, .en_core, .vb_fast, .code, .vctrl,
        .vddc, .amplitude, .f_lo, .amp_ok(amp_ok_model), .lo_ip, .lo_in, .lo_qp, .lo_qn
    );

    // The bench can keep the detector's flag from the sequencer, as a detector that never trips or
    // drops out would.
    assign amp_ok = amp_ok_model && !amp_blocked;

    always #(PERIOD / 2) if (clock_on) refclk = ~refclk;

    wire [4:0] outputs = {en_ldo, ref_fast, en_core, vb_fast, lo_ready};

    int failures = 0;
    int checks = 0;
    int pulses = 0;
    int wakes = 0;
    int seed = SEED;
    logic checking = 1'b0;

    task automatic fail(string what);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime, what);
    endtask

    function automatic string output_name(int bit_index);
        case (bit_index)
            4: return "EN_LDO";
            3: return "REF_FAST";
            2: return "EN_CORE";
            1: return "VB_FAST";
            default: return "LO_READY";
        endcase
    endfunction

    function automatic real random_fraction(real low, real high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1.0e6;
    endfunction

    function automatic int random_count(int low, int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // reference sequence
    int         edges = 0;
    int         ready_edge = 0;
    logic [1:0] amp_seen = 2'b00;
    logic [4:0] expected = 5'b00000;
    logic       amp_synced;
    real        edge_time = -1.0;

    task automatic compare(string when);
        checks++;
        for (int bit_index = 4; bit_index >= 0; bit_index--)
            if (outputs[bit_index] !== expected[bit_index])
                fail($sformatf("%s: %s is %b, expected %b", when, output_name(bit_index),
                               outputs[bit_index], expected[bit_index]));
    endtask

    task automatic check_known(string when);
        checks++;
        if ((^{outputs, amp_ok_model, lo_ip, lo_in, lo_qp, lo_qn}) === 1'bx)
            fail($sformatf("unknown output %s: sequencer %b, AMP_OK %b, LO %b", when, outputs,
                           amp_ok_model, {lo_ip, lo_in, lo_qp, lo_qn}));
    endtask

    // Checked just before each edge, so the values are those that held through the last cycle.
    always @(posedge refclk) begin
        edge_time = $realtime;
        if (checking) begin
            compare($sformatf("%0d REFCLK edges after PD release", edges));
            check_known("before a REFCLK edge");
            if (pd === 1'b0) begin
                edges++;
                amp_synced = amp_seen[1];
                amp_seen = {amp_seen[0], amp_ok};
                if (ready_edge == 0 && amp_synced && edges > RELEASE_EDGES + LDO_START_CYCLES)
                    ready_edge = edges;
                expected[4] = edges >= RELEASE_EDGES;
                expected[3] = edges >= RELEASE_EDGES && edges < RELEASE_EDGES + REF_FAST_CYCLES;
                expected[2] = edges >= RELEASE_EDGES + LDO_START_CYCLES;
                expected[1] = expected[2] && (ready_edge == 0 || edges < ready_edge + VB_HOLD_CYCLES);
                expected[0] = ready_edge != 0 && amp_seen[1];
            end
        end
    end

    // PD
    real        pd_time = -1.0;
    real        release_time = 0.0;
    real        wake_from = 0.0;
    real        fell_time [5];
    logic [4:0] before_pd;
    logic [2:0] state_value, count_value;
    bit         hit_off [RELEASE_EDGES];
    bit         hit_ldo [LDO_START_CYCLES];
    bit         hit_core [8];
    bit         hit_ready [8];

    always @(negedge en_ldo) fell_time[4] = $realtime;
    always @(negedge ref_fast) fell_time[3] = $realtime;
    always @(negedge en_core) fell_time[2] = $realtime;
    always @(negedge vb_fast) fell_time[1] = $realtime;
    always @(negedge lo_ready) fell_time[0] = $realtime;

    always @(negedge pd) begin
        release_time = $realtime;
        wake_from = $realtime;
    end

    always @(posedge pd) begin
        pd_time = $realtime;
        before_pd = outputs;
        if (checking) begin
            compare($sformatf("%0d REFCLK edges after PD release, as PD rose", edges));
            state_value = sequencer.state;
            count_value = sequencer.count;
            case (state_value)
                3'b000: if (edges < RELEASE_EDGES) hit_off[edges] = 1'b1;
                3'b001: if (count_value < LDO_START_CYCLES) hit_ldo[count_value] = 1'b1;
                3'b011: hit_core[count_value] = 1'b1;
                3'b111: hit_ready[count_value] = 1'b1;
                default: ;
            endcase
        end
        edges = 0;
        ready_edge = 0;
        amp_seen = 2'b00;
        expected = 5'b00000;

        // one femtosecond later, the next time step
        #1.0e-6;
        checks++;
        for (int bit_index = 4; bit_index >= 0; bit_index--)
            if (outputs[bit_index] !== 1'b0)
                fail($sformatf("%s is %b after PD rose at %0.3f ns (REFCLK %s)", output_name(bit_index),
                               outputs[bit_index], pd_time, clock_on ? "running" : "stopped"));
            else if (before_pd[bit_index] === 1'b1 && fell_time[bit_index] != pd_time)
                fail($sformatf("%s fell at %0.6f ns, not with PD at %0.6f ns", output_name(bit_index),
                               fell_time[bit_index], pd_time));
        if (checking && (amp_ok_model !== 1'b0 || f_lo != 0.0 || {lo_ip, lo_in, lo_qp, lo_qn} !== 4'b0000))
            fail($sformatf("LO still running after PD: AMP_OK %b, f_lo %0.1f MHz, outputs %b", amp_ok_model,
                           f_lo / 1.0e6, {lo_ip, lo_in, lo_qp, lo_qn}));
        checking = 1'b1;
        check_known("after PD rose");
    end

    // Every output is a flop or decoded from flops, so it may change only on a REFCLK edge or PD.
    always @(outputs)
        if (checking && $realtime != edge_time && $realtime != pd_time)
            fail($sformatf("outputs changed to %b between REFCLK edges", outputs));

    always @(outputs or amp_ok_model)
        if (checking) check_known("on a change");

    // LO_READY rising
    real  amp_rise_time = 0.0;
    real  ready_time = 0.0;
    real  lo_first, lo_last;
    int   lo_edges;
    logic lo_window = 1'b0;

    always @(posedge amp_ok) amp_rise_time = $realtime;

    always @(posedge lo_ip)
        if (lo_window) begin
            if (lo_edges == 0) lo_first = $realtime;
            lo_last = $realtime;
            lo_edges++;
        end

    always @(posedge lo_ready) if (checking) begin
        ready_time = $realtime;
        checks++;
        if (amp_ok !== 1'b1 || ready_time - amp_rise_time < PERIOD)
            fail($sformatf("LO_READY rose with AMP_OK %b, risen at %0.3f ns", amp_ok, amp_rise_time));
        if (!(f_lo >= F_LOW && f_lo <= F_HIGH))
            fail($sformatf("LO_READY rose with f_lo at %0.2f MHz, outside %0.1f to %0.1f MHz", f_lo / 1.0e6,
                           F_LOW / 1.0e6, F_HIGH / 1.0e6));

        // LO_IP's own period over the next cycles, unless PD or a lost flag ends LO_READY first
        lo_edges = 0;
        lo_window = 1'b1;
        #((LO_PERIODS + 4) * 1.0e9 / F_LOW);
        lo_window = 1'b0;
        if (lo_ready === 1'b1 && pd_time < ready_time && fell_time[0] < ready_time) begin
            checks++;
            if (lo_edges < LO_PERIODS)
                fail($sformatf("LO_READY high but LO_IP made %0d edges in %0.1f ns", lo_edges,
                               (LO_PERIODS + 4) * 1.0e9 / F_LOW));
            else if (!((lo_edges - 1) / (lo_last - lo_first) * 1.0e9 >= F_LOW
                       && (lo_edges - 1) / (lo_last - lo_first) * 1.0e9 <= F_HIGH))
                fail($sformatf("LO_IP runs at %0.2f MHz after LO_READY",
                               (lo_edges - 1) / (lo_last - lo_first) * 1.0e3));
        end
    end

    // scenario steps
    task automatic pulse_pd(real width_cycles);
        pd = 1'b1;
        pulses++;
        #(width_cycles * PERIOD);
        pd = 1'b0;
    endtask

    task automatic wait_ready(string what);
        @(posedge refclk);
        while (lo_ready !== 1'b1 && $realtime - wake_from <= WAKE_LIMIT_NS) begin
            @(posedge refclk);
            #(PERIOD / 10);
        end
        checks++;
        wakes++;
        if (lo_ready !== 1'b1 || ready_time < release_time || ready_time - wake_from > WAKE_LIMIT_NS)
            fail($sformatf("%s: no LO_READY within %0.0f ns of the start at %0.3f ns", what, WAKE_LIMIT_NS,
                           wake_from));
    endtask

    task automatic stop_clock(real after_cycles);
        #(after_cycles * PERIOD);
        clock_on = 1'b0;
    endtask

    real cold_ready_ns = 0.0;
    real cold_f_lo = 0.0;
    real hold;
    int  start_edges;

    // watchdog
    initial begin
        #(3.0e6);
        $fatal(1, "bench did not finish by %0.0f ns", $realtime);
    end

    initial begin
        // power-up: flops unknown, PD high, REFCLK stopped
        #1 pd = 1'b1;
        #20 clock_on = 1'b1;
        repeat (4) @(posedge refclk);

        // cold wake
        #(random_fraction(0.02, 0.98) * PERIOD) pd = 1'b0;
        wait_ready("cold wake");
        cold_ready_ns = ready_time - release_time;
        cold_f_lo = f_lo;
        repeat (VB_HOLD_CYCLES + 4) @(posedge refclk);

        // PD pulses at every state and count, the flag passed and then kept away
        for (int blocked = 0; blocked < 2; blocked++) begin
            amp_blocked = blocked;
            for (int target = 0; target <= PULSE_EDGES; target++)
                for (int repeat_index = 0; repeat_index < PULSE_REPEATS; repeat_index++) begin
                    repeat (target) @(posedge refclk);
                    #(random_fraction(0.02, 0.98) * PERIOD);
                    pulse_pd(random_fraction(0.05, 2.5));
                end
        end
        amp_blocked = 1'b0;
        wait_ready("wake after the PD pulses");
        repeat (4) @(posedge refclk);

        // AMP_OK that never comes, then late
        amp_blocked = 1'b1;
        #(random_fraction(0.02, 0.98) * PERIOD);
        pulse_pd(random_fraction(0.05, 2.5));
        repeat (200) @(posedge refclk);
        #(PERIOD / 2);
        checks++;
        if (outputs !== 5'b10110)
            fail($sformatf("200 cycles without AMP_OK leave the outputs at %b, expected EN_LDO, EN_CORE, VB_FAST",
                           outputs));
        amp_blocked = 1'b0;
        repeat (AMP_SYNC_EDGES + 1) @(posedge refclk);
        #(PERIOD / 2);
        checks++;
        if (lo_ready !== 1'b1)
            fail("no LO_READY three REFCLK edges after a late AMP_OK");
        repeat (VB_HOLD_CYCLES + 2) @(posedge refclk);

        // AMP_OK lost while READY, at different cycles of READY and for different times
        for (int loss = 0; loss < LOSSES; loss++) begin
            #(random_fraction(0.02, 0.98) * PERIOD);
            pulse_pd(random_fraction(0.05, 2.5));
            wait_ready("wake before losing AMP_OK");
            repeat (random_count(0, VB_HOLD_CYCLES + 3)) @(posedge refclk);
            #(random_fraction(0.02, 0.98) * PERIOD);
            amp_blocked = 1'b1;
            hold = loss < 3 ? random_fraction(0.05, 0.9) : random_fraction(AMP_SYNC_EDGES + 0.2, 8.0);
            #(hold * PERIOD);
            checks++;
            if (hold > AMP_SYNC_EDGES + 0.1 && lo_ready !== 1'b0)
                fail($sformatf("LO_READY still high %0.2f REFCLK cycles after AMP_OK fell", hold));
            if ({en_ldo, ref_fast, en_core} !== 3'b101)
                fail($sformatf("losing AMP_OK in READY moved EN_LDO, REF_FAST, EN_CORE to %b",
                               {en_ldo, ref_fast, en_core}));
            amp_blocked = 1'b0;
            #((AMP_SYNC_EDGES + 0.1) * PERIOD);
            checks++;
            if (lo_ready !== 1'b1)
                fail("LO_READY not back two REFCLK cycles after AMP_OK returned");
        end

        // REFCLK stopped, then PD, then REFCLK restarted under PD
        for (int stop = 0; stop < 4; stop++) begin
            #(random_fraction(0.02, 0.98) * PERIOD);
            pulse_pd(random_fraction(0.05, 2.5));
            start_edges = stop == 0 ? 1 : stop == 1 ? 5 : stop == 2 ? 9 : 24;
            repeat (start_edges) @(posedge refclk);
            stop_clock(random_fraction(0.02, 0.98));
            #(random_fraction(0.5, 5.0) * PERIOD) pd = 1'b1;
            pulses++;
            #(random_fraction(2.0, 10.0) * PERIOD) clock_on = 1'b1;
            repeat (6) @(posedge refclk);
            #(random_fraction(0.02, 0.98) * PERIOD) pd = 1'b0;
            wait_ready("wake after REFCLK stopped under PD");
        end

        // PD high, then REFCLK stopped, PD released with it stopped, and REFCLK restarted
        for (int stop = 0; stop < 2; stop++) begin
            #(random_fraction(0.02, 0.98) * PERIOD) pd = 1'b1;
            pulses++;
            stop_clock(random_fraction(0.5, 3.0));
            #(random_fraction(1.0, 5.0) * PERIOD);
            if (stop == 1) pd = 1'b0;
            #(random_fraction(1.0, 5.0) * PERIOD) clock_on = 1'b1;

            // with PD released under a stopped REFCLK, the wake is timed from the restart
            if (stop == 1) wake_from = $realtime;
            if (stop == 0) begin
                repeat (3) @(posedge refclk);
                #(random_fraction(0.02, 0.98) * PERIOD) pd = 1'b0;
            end
            wait_ready("wake with REFCLK restarted");
        end
        repeat (VB_HOLD_CYCLES + 4) @(posedge refclk);
        #(PERIOD / 2);

        // every state and count met by a PD pulse
        for (int index = 0; index < RELEASE_EDGES; index++)
            if (!hit_off[index]) fail($sformatf("no PD pulse in OFF %0d edges after release", index));
        for (int index = 0; index < LDO_START_CYCLES; index++)
            if (!hit_ldo[index]) fail($sformatf("no PD pulse in LDO_START at count %0d", index));
        for (int index = 0; index < 8; index++) begin
            if (!hit_core[index]) fail($sformatf("no PD pulse in CORE_START at count %0d", index));
            if (!hit_ready[index]) fail($sformatf("no PD pulse in READY at count %0d", index));
        end

        $display("checks = %0d", checks);
        $display("pd_pulses = %0d", pulses);
        $display("wakes = %0d", wakes);
        $display("ready_ns = %0.1f", cold_ready_ns);
        $display("f_lo_mhz = %0.2f", cold_f_lo / 1.0e6);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
