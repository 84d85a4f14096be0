// drytrip real-number model

`timescale 1ns/1ps

module drytrip_model #(
    // Defaults are the fit that the model bench printed at tt (1.2 V, 27 C)
    // in signoff sim signoff/drytrip.toml model --corner tt of commit 7f8308e.

    // PTAT gain m = V(R_T1) / (VT ln 8) at three temperatures
    parameter real COLD_C = -40.0,
    parameter real MID_C = 30.0,
    parameter real HOT_C = 100.0,
    parameter real GAIN_COLD = 1.01276,
    parameter real GAIN_MID = 1.02463,
    parameter real GAIN_HOT = 1.03723,

    // rppd resistors about the middle temperature
    parameter real R_T1 = 103.064e3,
    parameter real R_TC1 = 2.03287e-4,
    parameter real R_TC2 = 7.85826e-7,
    parameter real R_T2H = 629.737e3,
    parameter real R_T2L = 92.2904e3,
    parameter real R_T2_TC = -5.15605e-5,
    parameter real K_SUP = 3.19736e-3,

    // Qs (four units) at its collector current I_0 and the middle temperature
    parameter real VG0 = 0.980941,
    parameter real ETA = 4.29994,
    parameter real VBE_0 = 0.570507,
    parameter real I_0 = 0.135014e-6,

    // wake and supply current
    parameter real VALID_TIME_US = 14.3642,
    parameter real IDD_ON = 5.0423e-6,
    parameter real IDD_PD = 1.35093e-9
) (
    input real VDD,
    input real VSS,
    input logic EN,
    input logic OT_PREV,
    output logic OT,
    output logic VALID,
    input real temp_c,
    output real idd
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real KELVIN = 273.15;
    localparam real LN8 = 2.0794415416798357;
    localparam real NOMINAL_VDD = 1.2;

    // Read OT this long after VALID
    localparam real READ_DELAY_NS = 1000.0;

    // Below this supply the outputs are unknown
    localparam real MIN_SUPPLY = 1.0;

    logic valid_state = 1'b0;
    logic read_open = 1'b0;
    logic ot_state = 1'b0;
    logic hys_low;
    real v_base;
    real vbe_s;

    // Sense equations
    function automatic real thermal_voltage(input real celsius);
        return BOLTZMANN * (celsius + KELVIN) / CHARGE;
    endfunction

    function automatic real gain(input real celsius);
        return GAIN_COLD * (celsius - MID_C) * (celsius - HOT_C) / ((COLD_C - MID_C) * (COLD_C - HOT_C))
             + GAIN_MID * (celsius - COLD_C) * (celsius - HOT_C) / ((MID_C - COLD_C) * (MID_C - HOT_C))
             + GAIN_HOT * (celsius - COLD_C) * (celsius - MID_C) / ((HOT_C - COLD_C) * (HOT_C - MID_C));
    endfunction

    function automatic real resistor_scale(input real celsius);
        real delta;
        delta = celsius - MID_C;
        return 1.0 + R_TC1 * delta + R_TC2 * delta * delta;
    endfunction

    function automatic real ptat_current(input real celsius);
        return gain(celsius) * thermal_voltage(celsius) * LN8 / (R_T1 * resistor_scale(celsius));
    endfunction

    // hys low opens the switch across R_T2L
    // R_T2_TC is the fitted drift of V_B against V(R_T1), beyond the resistors' tempco.
    function automatic real base_voltage(input real celsius, input real supply, input logic low_open);
        real r_t2;
        r_t2 = (low_open ? R_T2H + R_T2L : R_T2H) * resistor_scale(celsius) * (1.0 + R_T2_TC * (celsius - MID_C));
        return ptat_current(celsius) * r_t2 * (1.0 + K_SUP * (supply - NOMINAL_VDD));
    endfunction

    function automatic real sense_vbe(input real celsius);
        real kelvin;
        real reference;
        real vt;
        kelvin = celsius + KELVIN;
        reference = MID_C + KELVIN;
        vt = thermal_voltage(celsius);
        return VG0 - (VG0 - VBE_0) * kelvin / reference - ETA * vt * $ln(kelvin / reference)
             + vt * $ln(ptat_current(celsius) / (4.0 * I_0));
    endfunction

    // An unknown hysteresis state gives a known OT only where both states agree
    function automatic logic sense(input real celsius, input real supply, input logic low_open);
        logic with_low;
        logic without_low;
        with_low = base_voltage(celsius, supply, 1'b1) > sense_vbe(celsius);
        without_low = base_voltage(celsius, supply, 1'b0) > sense_vbe(celsius);
        case (low_open)
            1'b1: return with_low;
            1'b0: return without_low;
            default: return with_low === without_low ? with_low : 1'bx;
        endcase
    endfunction

    // Wake
    always @(posedge EN) begin
        if (EN === 1'b1) begin : wake
            #(VALID_TIME_US * 1000.0);
            ot_state = sense(temp_c, VDD - VSS, OT_PREV);
            valid_state = 1'b1;
            #(READ_DELAY_NS);
            read_open = 1'b1;
        end
    end

    // Power-down
    always @(EN) begin
        if (EN !== 1'b1) begin
            disable wake;
            valid_state = 1'b0;
            read_open = 1'b0;
            ot_state = 1'b0;
        end
    end

    // Hysteresis state, from OT_PREV until VALID
    assign hys_low = valid_state ? ot_state : OT_PREV;

    // Follow temperature, supply and the hysteresis state
    always @(temp_c, VDD, VSS, hys_low, valid_state) begin
        if (valid_state) begin
            // A switch of OT only moves V_B further past VBE_s, so one pass settles.
            ot_state = sense(temp_c, VDD - VSS, hys_low);
        end
    end

    // Sense voltages for probing
    assign v_base = base_voltage(temp_c, VDD - VSS, hys_low === 1'b1);
    assign vbe_s = sense_vbe(temp_c);

    // Outputs
    always_comb begin
        if (VDD - VSS < MIN_SUPPLY) begin
            VALID = 1'bx;
            OT = 1'bx;
        end else if (EN === 1'b0) begin
            VALID = 1'b0;
            OT = 1'b0;
        end else if (EN === 1'b1) begin
            VALID = valid_state;
            OT = read_open ? ot_state : 1'bx;
        end else begin
            VALID = 1'bx;
            OT = 1'bx;
        end
    end

    assign idd = EN === 1'b1 ? IDD_ON : IDD_PD;

endmodule
