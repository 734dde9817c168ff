`timescale 1ns / 1fs
// moolo LO real-number model
//
// The LO runs at half the tank's frequency, where the tank is the transformer's primary against the fixed
// capacitance, the bank's units at the code and the varactor's curve in VCTRL. VDDC follows VIN through the
// LDO's line regulation, and through its rejection above the loop's corner, once the LDO has started, and it
// pushes the LO through df/dVDDC. After EN_CORE the tank amplitude grows along a logistic curve, and AMP_OK
// follows after the detector's own delay. Every output is zero in power-down.
module moolo_lo_model #(
    // Defaults are the model bench's fit at tt.

    // tank, one half of the differential tank
    parameter real L_TANK = 2.222e-9,           // H, transformer primary
    parameter real C_FIXED = 751.8e-15,         // F, varactor at V_VAR_MID, every bit off but its plates
    parameter real C_UNIT = 3.045e-15,          // F, one bank unit
    parameter real C_OFF = 10.89e-15,           // F, plate parasitic in series with a bit that is off
    parameter real C_VAR_SPAN = -98.5e-15,      // F, varactor from VCTRL low to high
    parameter real V_VAR_MID = 0.834,           // V
    parameter real V_VAR_WIDTH = 0.630,         // V

    // pushing
    parameter real VDDC_FIT = 1.7968,           // V, core rail of the tank fit
    parameter real DF_DVDDC = 107.65e6,         // Hz/V at the LO, VB held by its filter
    parameter real DF_DVDDC_SETTLED = 15.34e6,  // Hz/V at the LO, VB settled
    parameter real TAU_VB = 8408.0,             // ns, VB filter when VB_FAST is low

    // LDO
    parameter real VIN_FIT = 3.3,               // V
    parameter real VDDC_AT_FIT = 1.79842,       // V, settled at VIN_FIT under the running core and LO buffers
    parameter real LINE_REG = 3.156e-3,         // V/V, low frequency
    parameter real RIPPLE_GAIN = 0.425,         // V/V, above RIPPLE_CORNER_HZ
    parameter real RIPPLE_CORNER_HZ = 10.23e6,
    parameter real T_LDO_START = 154.4,         // ns, EN_LDO to VDDC within 1 %, REF_FAST as the sequencer gives it
    parameter real TAU_VREF = 2336.0,           // ns, reference filter without REF_FAST

    // core start
    parameter real AMP_AT_ZERO = 0.4952,        // V, steady tank amplitude at code 0
    parameter real AMP_PER_CODE = -0.3490e-3,   // V per code step
    parameter real T_AMP_HALF = 28.96,          // ns, EN_CORE to half the steady amplitude, VB_FAST held
    parameter real T_AMP_RISE = 0.489,          // ns, logistic time constant
    parameter real T_AMP_OK = 35.45,            // ns, EN_CORE to AMP_OK, VB_FAST held

    parameter real STEP = 0.5                   // ns
) (
    input  real        vin,
    input  logic       en_ldo,
    input  logic       ref_fast,
    input  logic       en_core,
    input  logic       vb_fast,
    input  logic [7:0] code,
    input  real        vctrl,
    output real        vddc,
    output real        amplitude,
    output real        f_lo,
    output logic       amp_ok,
    output logic       lo_ip,
    output logic       lo_in,
    output logic       lo_qp,
    output logic       lo_qn
);

    localparam real PI = 3.141592653589793;

    // tank
    function automatic real c_bank(input logic [7:0] code_value);
        real total, units;
        total = 0.0;
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            units = C_UNIT * (1 << bit_index);
            total += code_value[bit_index] ? units : units * C_OFF / (units + C_OFF);
        end
        return total;
    endfunction

    function automatic real c_varactor(input real v);
        return 0.5 * C_VAR_SPAN * $tanh((v - V_VAR_MID) / V_VAR_WIDTH);
    endfunction

    function automatic real f_tank(input logic [7:0] code_value, input real v_ctrl);
        return 1.0 / (2.0 * PI * $sqrt(L_TANK * (C_FIXED + c_bank(code_value) + c_varactor(v_ctrl))));
    endfunction

    function automatic real amp_steady(input logic [7:0] code_value);
        return AMP_AT_ZERO + AMP_PER_CODE * code_value;
    endfunction

    // states on a fixed step
    real  ldo_share = 0.0;
    real  vb_share = 0.0;
    real  vin_slow;
    real  vddc_vb = 0.0;
    real  core_age = 0.0;
    real  grown = 0.0;
    logic vin_seen = 1'b0;
    logic precharged = 1'b0;
    logic ldo_up = 1'b0;
    logic core_on;

    always #(STEP) begin
        if (!vin_seen) begin
            vin_slow = vin;
            vin_seen = 1'b1;
        end
        vin_slow = vin_slow + (vin - vin_slow) * (1.0 - $exp(-2.0 * PI * RIPPLE_CORNER_HZ * STEP * 1e-9));

        // Once REF_FAST has precharged the reference, the rail comes up at the rate measured with the
        // sequencer's REF_FAST, even past its end; without it the reference creeps up through its filter.
        if (!en_ldo) begin
            ldo_share = 0.0;
            precharged = 1'b0;
        end else begin
            if (ref_fast) precharged = 1'b1;
            ldo_share = 1.0 - (1.0 - ldo_share) * $exp(-STEP / (precharged ? T_LDO_START / $ln(100.0) : TAU_VREF));
        end
        ldo_up = en_ldo && ldo_share >= 0.99;

        if (!(en_core && ldo_up)) begin
            vb_share = 0.0;
            core_age = 0.0;
            vddc_vb = vddc;
        end else if (vb_fast) begin
            vb_share = 1.0;
            vddc_vb = vddc;
        end else begin
            vb_share = 1.0 - (1.0 - vb_share) * $exp(-STEP / TAU_VB);
            vddc_vb = vddc_vb + (vddc - vddc_vb) * (1.0 - $exp(-STEP / TAU_VB));
        end
        if (vb_share >= 0.99) core_age = core_age + STEP;
        grown = 1.0 / (1.0 + $exp(-(core_age - T_AMP_HALF) / T_AMP_RISE));
    end

    // Enables act at once, outside the step.
    real vddc_settled;
    assign vddc_settled = VDDC_AT_FIT + LINE_REG * (vin_slow - VIN_FIT) + RIPPLE_GAIN * (vin - vin_slow);
    assign vddc = en_ldo ? ldo_share * vddc_settled : 0.0;
    assign core_on = en_ldo && en_core && ldo_up;
    assign amplitude = core_on ? grown * amp_steady(code) : 0.0;
    assign amp_ok = core_on && core_age >= T_AMP_OK;

    // VB follows VDDC through its filter, and at DC it takes back most of the rail's push.
    assign f_lo = core_on ? 0.5 * f_tank(code, vctrl) + DF_DVDDC * (vddc - VDDC_FIT)
                            + (DF_DVDDC_SETTLED - DF_DVDDC) * (vddc_vb - VDDC_FIT) : 0.0;

    // LO edges
    // Edge times are kept as absolute real times, so the 1 fs rounding of each delay never accumulates
    // into the phase.
    real    t_edge;
    integer quarter;
    logic   ip_raw = 1'b0;
    logic   qp_raw = 1'b0;

    initial forever begin
        wait (core_on);
        quarter = 0;
        t_edge = $realtime;
        while (core_on) begin
            ip_raw = (quarter == 0) || (quarter == 1);
            qp_raw = (quarter == 1) || (quarter == 2);
            t_edge = t_edge + 0.25e9 / f_lo;
            #(t_edge - $realtime);
            quarter = (quarter + 1) % 4;
        end
        ip_raw = 1'b0;
        qp_raw = 1'b0;
    end

    assign lo_ip = core_on && ip_raw;
    assign lo_in = core_on && !ip_raw;
    assign lo_qp = core_on && qp_raw;
    assign lo_qn = core_on && !qp_raw;

endmodule
