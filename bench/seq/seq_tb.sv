// drytrip_seq testbench on the model

`timescale 1ns / 1ps

module seq_tb #(
    parameter int CLOCK_KHZ = 1000,
    parameter real EN_DELAY_NS = 3.0
);

    localparam real PERIOD_NS = 1.0e6 / CLOCK_KHZ;
    localparam int SETTLE_CLOCKS = (CLOCK_KHZ + 999) / 1000 + 1;
    localparam int CLOCKS_PER_US = (CLOCK_KHZ + 999) / 1000;

    // Trips of the typical macro, each reading taken 5 C or more from them
    localparam real RISING_TRIP_C = 111.0;
    localparam real FALLING_TRIP_C = 91.0;

    localparam real VALID_LIMIT_NS = 20000.0;
    localparam real TIMEOUT_MAX_NS = 30000.0;
    localparam real READ_DELAY_NS = 1000.0;
    localparam real EN_LOW_MIN_NS = 200.0;
    localparam int WATCHDOG_CLOCKS = 4000 * CLOCKS_PER_US;

    logic clk = 1'b0;
    logic rst_n;
    logic sample;
    logic [7:0] blank;
    logic en, ot_latched, busy, timeout;

    logic en_macro = 1'b0;
    logic ot_prev_macro = 1'b0;
    logic ot_macro, valid_macro;
    logic valid_seen, ot_seen;
    real temp_c = 27.0;
    real idd;

    // Bench controls between macro and sequencer
    logic inputs_unknown = 1'b0;
    logic hold_valid_low = 1'b0;
    logic drop_valid = 1'b0;
    logic ot_blind = 1'b0;

    int failures = 0;
    int unknown_outputs = 0;
    int en_rises = 0;
    real en_rise_ns = 0.0;
    real en_fall_ns = 0.0;
    real en_low_ns = 0.0;
    real valid_rise_ns = 0.0;
    logic expected_latched = 1'b0;
    logic last_en, last_ot_latched, last_rst_n;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    drytrip_seq #(
        .CLOCK_KHZ(CLOCK_KHZ)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .sample(sample),
        .blank(blank),
        .valid(valid_seen),
        .ot(ot_seen),
        .en(en),
        .ot_latched(ot_latched),
        .busy(busy),
        .timeout(timeout)
    );

    drytrip_model macro (
        .VDD(1.2),
        .VSS(0.0),
        .EN(en_macro),
        .OT_PREV(ot_prev_macro),
        .OT(ot_macro),
        .VALID(valid_macro),
        .temp_c(temp_c),
        .idd(idd)
    );

    // Buffer delay from the sequencer to the macro pins
    // It also keeps VALID off the clock edges, where a race in the bench
    // would hide the timing of the synchronisers.
    always @(en) en_macro <= #(EN_DELAY_NS) en;
    always @(ot_latched) ot_prev_macro <= #(EN_DELAY_NS) ot_latched;

    // A dropped VALID leaves OT unknown until 1 us after VALID returns
    assign valid_seen = inputs_unknown ? 1'bx : valid_macro && !hold_valid_low && !drop_valid;
    assign ot_seen = inputs_unknown || ot_blind ? 1'bx : ot_macro;

    function automatic logic reference(input real celsius, input logic previous);
        return previous ? celsius > FALLING_TRIP_C : celsius > RISING_TRIP_C;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    task automatic count_unknown(input string when);
        int unknown;
        unknown = $isunknown(en) + $isunknown(ot_latched) + $isunknown(busy) + $isunknown(timeout);
        unknown_outputs += unknown;
        $display("reset test %s: en %b, ot_latched %b, busy %b, timeout %b", when, en, ot_latched,
                 busy, timeout);
    endtask

    // Record edges
    always @(en) begin
        if (en === 1'b1) begin
            en_rises++;
            en_rise_ns = $realtime;
            en_low_ns = en_rise_ns - en_fall_ns;
            if (en_low_ns < EN_LOW_MIN_NS - 0.001)
                fail($sformatf("en low for only %0.1f ns", en_low_ns));
        end else begin
            en_fall_ns = $realtime;
        end
    end

    always @(posedge valid_seen) valid_rise_ns = $realtime;

    // Check that ot_latched moves only where en falls after a reading
    always @(negedge clk) begin
        if (rst_n === 1'b1 && last_rst_n === 1'b1 && ot_latched !== last_ot_latched
            && !(last_en === 1'b1 && en === 1'b0))
            fail($sformatf("ot_latched went %b to %b with en %b to %b", last_ot_latched, ot_latched,
                           last_en, en));
        last_en = en;
        last_ot_latched = ot_latched;
        last_rst_n = rst_n;
    end

    // Stop a run that hangs
    initial begin
        repeat (WATCHDOG_CLOCKS) @(posedge clk);
        fail("watchdog");
        report();
        $finish(0);
    end

    task automatic report();
        $display("result clock_khz=%0d failures=%0d unknown_outputs=%0d", CLOCK_KHZ, failures,
                 unknown_outputs);
    endtask

    task automatic pulse_sample();
        sample = 1'b1;
        repeat (2) @(negedge clk);
        sample = 1'b0;
    endtask

    task automatic wait_en(input logic level, input int limit, input string what);
        int count;
        count = 0;
        while (en !== level && count < limit) begin
            @(negedge clk);
            count++;
        end
        if (en !== level)
            fail($sformatf("%s: en not %b within %0d clocks", what, level, limit));
    endtask

    // Drop VALID for three clocks, leaving OT unknown until 1 us after
    task automatic drop_three_clocks();
        drop_valid = 1'b1;
        ot_blind = 1'b1;
        repeat (3) @(negedge clk);
        drop_valid = 1'b0;
        #(READ_DELAY_NS);
        ot_blind = 1'b0;
    endtask

    // Drop VALID for three clocks halfway through the settle wait
    task automatic drop_once();
        @(posedge valid_macro);
        repeat ((SETTLE_CLOCKS - 2) / 2 + 1) @(posedge clk);
        @(negedge clk);
        drop_three_clocks();
    endtask

    // Hold VALID low until a time after the next en edge
    task automatic valid_late(input real delay_ns);
        hold_valid_low = 1'b1;
        @(posedge en);
        #(delay_ns);
        hold_valid_low = 1'b0;
    endtask

    // Drop VALID for three clocks at a time after the next en edge
    task automatic drop_at(input real delay_ns);
        @(posedge en);
        #(delay_ns);
        drop_three_clocks();
    endtask

    // Wait for a reading to end and check it
    task automatic finish_reading(input string label, input real celsius, input int blank_count,
                                  input bit timed_out, input bit more);
        logic expected;
        real rise_ns, low_ns, high_ns, late_ns, lower_ns, upper_ns;

        // Check half a clock after en falls, before a held request raises it again
        expected = timed_out ? expected_latched : reference(celsius, expected_latched);
        rise_ns = en_rise_ns;
        low_ns = en_low_ns;
        wait_en(1'b0, blank_count + 40 * CLOCKS_PER_US + SETTLE_CLOCKS, label);
        high_ns = en_fall_ns - rise_ns;

        // Check the outcome
        if (ot_latched !== expected)
            fail($sformatf("%s: ot_latched %b, expected %b", label, ot_latched, expected));
        if (timeout !== timed_out)
            fail($sformatf("%s: timeout %b, expected %b", label, timeout, timed_out));
        if (busy !== more)
            fail($sformatf("%s: busy %b after the reading, expected %b", label, busy, more));

        // Check the timing of en
        if (timed_out) begin
            if (high_ns <= VALID_LIMIT_NS || high_ns > TIMEOUT_MAX_NS)
                fail($sformatf("%s: timed out after %0.1f ns of en", label, high_ns));
        end else begin
            late_ns = en_fall_ns - valid_rise_ns;
            lower_ns = (blank_count + SETTLE_CLOCKS) * PERIOD_NS;
            upper_ns = (valid_rise_ns - rise_ns) + (SETTLE_CLOCKS + 2) * PERIOD_NS;
            if (upper_ns < lower_ns)
                upper_ns = lower_ns;
            upper_ns += PERIOD_NS;
            if (late_ns < READ_DELAY_NS)
                fail($sformatf("%s: latched %0.1f ns after VALID", label, late_ns));
            if (high_ns < lower_ns - 0.001 || high_ns > upper_ns + 0.001)
                fail($sformatf("%s: en high for %0.1f ns, expected %0.1f ns to %0.1f ns", label,
                               high_ns, lower_ns, upper_ns));
        end

        expected_latched = expected;
        $display("%s at %0d kHz: %0.1f C, blank %0d, ot_latched %b, timeout %b, en low %0.2f us, high %0.2f us",
                 label, CLOCK_KHZ, celsius, blank_count, ot_latched, timeout, low_ns / 1000.0,
                 high_ns / 1000.0);
    endtask

    task automatic start_reading(input string label, input real celsius, input int blank_count);
        temp_c = celsius;
        blank = 8'(blank_count);
        pulse_sample();
        wait_en(1'b1, 8, label);
    endtask

    task automatic reading(input string label, input real celsius, input int blank_count);
        start_reading(label, celsius, blank_count);
        finish_reading(label, celsius, blank_count, 1'b0, 1'b0);
        repeat (5) @(negedge clk);
    endtask

    task automatic expect_quiet(input string label, input int clocks);
        int rises;
        rises = en_rises;
        repeat (clocks) @(negedge clk);
        if (en_rises != rises || en !== 1'b0)
            fail($sformatf("%s: en rose without a request", label));
    endtask

    initial begin
        // Reset with every input unknown
        rst_n = 1'bx;
        sample = 1'bx;
        blank = 'x;
        inputs_unknown = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b0;
        #1;
        count_unknown("at reset");
        repeat (3) @(negedge clk);
        count_unknown("in reset");
        sample = 1'b0;
        blank = 8'd4;
        inputs_unknown = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        count_unknown("after reset");
        expect_quiet("after reset", 10);

        // Hysteresis carried in ot_latched
        reading("98 C", 98.0, 4);
        reading("122 C", 122.0, 4);
        reading("106 C", 106.0, 4);
        reading("74 C", 74.0, 4);

        // Blanking counts at both ends
        reading("blank 0", 122.0, 0);
        reading("blank 255", 106.0, 255);
        reading("blank 255", 74.0, 255);
        reading("blank 0", 98.0, 0);

        // No VALID within the timeout
        reading("set high", 122.0, 4);
        hold_valid_low = 1'b1;
        start_reading("late VALID", 74.0, 4);
        finish_reading("late VALID", 74.0, 4, 1'b1, 1'b0);
        hold_valid_low = 1'b0;
        repeat (5) @(negedge clk);
        reading("after timeout", 106.0, 4);

        // No VALID, or a VALID later than the timeout, under the longest blanking
        hold_valid_low = 1'b1;
        start_reading("no VALID, blank 255", 106.0, 255);
        finish_reading("no VALID, blank 255", 106.0, 255, 1'b1, 1'b0);
        hold_valid_low = 1'b0;
        repeat (5) @(negedge clk);
        fork
            valid_late(28000.0);
        join_none
        start_reading("VALID at 28 us, blank 255", 74.0, 255);
        finish_reading("VALID at 28 us, blank 255", 74.0, 255, 1'b1, 1'b0);
        wait (hold_valid_low == 1'b0);
        repeat (5) @(negedge clk);
        reading("after late VALID", 122.0, 4);

        // VALID in time, then dropped past the timeout while blanking
        fork
            drop_at(25500.0);
        join_none
        start_reading("VALID dropped at 25.5 us, blank 255", 74.0, 255);
        finish_reading("VALID dropped at 25.5 us, blank 255", 74.0, 255, 1'b1, 1'b0);
        wait (ot_blind == 1'b0);
        repeat (5) @(negedge clk);

        // VALID dropping in the settle wait
        fork
            drop_once();
        join_none
        reading("VALID dropped", 74.0, 4);

        // A request while busy is served next, with the full EN-low time
        start_reading("busy request", 122.0, 4);
        repeat (2 * CLOCKS_PER_US) @(negedge clk);
        pulse_sample();
        repeat (3) @(negedge clk);
        pulse_sample();
        finish_reading("busy request", 122.0, 4, 1'b0, 1'b1);
        wait_en(1'b1, 8, "held request");
        finish_reading("held request", 122.0, 4, 1'b0, 1'b0);
        expect_quiet("held request", 20);

        // A request right after en falls
        start_reading("first of two", 98.0, 4);
        finish_reading("first of two", 98.0, 4, 1'b0, 1'b0);
        pulse_sample();
        wait_en(1'b1, 8, "second of two");
        finish_reading("second of two", 98.0, 4, 1'b0, 1'b0);
        repeat (5) @(negedge clk);

        // Reset in the middle of a reading
        reading("set high", 122.0, 4);
        start_reading("reset in reading", 122.0, 4);
        repeat (3 * CLOCKS_PER_US) @(negedge clk);
        rst_n = 1'b0;
        #1;
        if (en !== 1'b0 || ot_latched !== 1'b0 || busy !== 1'b0 || timeout !== 1'b0)
            fail($sformatf("reset in reading: en %b, ot_latched %b, busy %b, timeout %b", en,
                           ot_latched, busy, timeout));
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        expected_latched = 1'b0;
        expect_quiet("reset in reading", 10);
        reading("after reset", 98.0, 4);

        report();
        $finish(0);
    end

endmodule
