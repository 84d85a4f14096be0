// drytrip model temperature ramp

`timescale 1ns/1ps

module ramp_tb;

    parameter real SUPPLY = 1.2;
    parameter real LOW_C = -40.0;
    parameter real HIGH_C = 140.0;
    parameter real STEP_C = 0.01;

    real vdd;
    real vss = 0.0;
    real temp_c = LOW_C;
    real idd;
    logic en = 1'b0;
    logic ot_prev = 1'b0;
    wire ot;
    wire valid;

    // Leave the fit out to run the model as shipped
    drytrip_model #(
`ifndef SHIPPED_DEFAULTS
`include "fitted.svh"
`endif
    ) dut (
        .VDD(vdd), .VSS(vss), .EN(en), .OT_PREV(ot_prev), .OT(ot), .VALID(valid),
        .temp_c(temp_c), .idd(idd)
    );

    integer steps;
    integer rises = 0;
    integer falls = 0;
    real rise_c;
    real fall_c;
    real enabled_at;
    real valid_at;
    real idd_on;
    real idd_pd;
    logic previous;
    integer results;

    task automatic step_to(input real celsius);
        temp_c = celsius;
        #10;
        if (ot !== 1'b0 && ot !== 1'b1) begin
            $fatal(1, "OT is %b at %0.2f C", ot, celsius);
        end
        if (valid !== 1'b1) begin
            $fatal(1, "VALID fell at %0.2f C", celsius);
        end
    endtask

    // Stop a wake that never reaches VALID
    initial begin
        #1.0e6;
        $fatal(1, "no VALID within 1 ms");
    end

    initial begin
        vdd = SUPPLY;
        steps = $rtoi((HIGH_C - LOW_C) / STEP_C + 0.5);

        // Wake at the cold end with OT_PREV low
        #1000;
        idd_pd = idd;
        en = 1'b1;
        enabled_at = $realtime;
        wait (valid === 1'b1);
        valid_at = $realtime;
        #1001;
        idd_on = idd;
        step_to(LOW_C);
        if (ot !== 1'b0) begin
            $fatal(1, "OT is high at %0.2f C", LOW_C);
        end
        previous = ot;

        // Ramp up
        for (int index = 1; index <= steps; index++) begin
            step_to(LOW_C + index * STEP_C);
            if (ot && !previous) begin
                rises++;
                rise_c = temp_c;
            end
            if (!ot && previous) begin
                falls++;
            end
            previous = ot;
        end
        if (rises != 1 || falls != 0) begin
            $fatal(1, "OT rose %0d times and fell %0d times on the way up", rises, falls);
        end

        // Ramp down
        for (int index = steps - 1; index >= 0; index--) begin
            step_to(LOW_C + index * STEP_C);
            if (!ot && previous) begin
                falls++;
                fall_c = temp_c;
            end
            if (ot && !previous) begin
                rises++;
            end
            previous = ot;
        end
        if (rises != 1 || falls != 1) begin
            $fatal(1, "OT rose %0d times and fell %0d times on the way down", rises - 1, falls);
        end

        results = $fopen("ramp.txt", "w");
        $fwrite(results, "rise_c = %.4f\nfall_c = %.4f\nvalid_us = %.6g\nidd_on_ua = %.6g\nidd_pd_na = %.6g\n",
                rise_c, fall_c, (valid_at - enabled_at) / 1000.0, idd_on * 1e6, idd_pd * 1e9);
        $fclose(results);
        $display("model rise %.2f C, fall %.2f C", rise_c, fall_c);
        $finish;
    end

endmodule
