`timescale 1ns/1ps
// Checks the controller inside the converter model at design values.

module ctrl_bench;

    localparam real FAST = 250.0;               // clock periods, ns
    localparam real SLOW = 3906.25;
    localparam real VREF = 0.9;
    localparam real VCM = 0.45;
    localparam real LSB = 2.0 * VREF / 1024.0;
    localparam int  TOLERANCE = 1;              // LSB
    localparam int  LISTED = 30;                // failures printed in full

    logic       CLK = 1'b0;
    logic       EN = 1'b0;
    logic       SPEED = 1'b1;
    real        VINP = VCM;
    real        VINN = VCM;
    logic [9:0] D;
    logic       DONE;
    logic       SMP;
    logic       CONV;

    real  period = FAST;
    real  vin = 0.0;                            // differential input now applied
    int   failures = 0;
    logic watch = 1'b0;                         // frame and DONE checks on

    kosar_model dut (.*);

    initial begin
        #0.01;
        forever #(period / 2.0) CLK = ~CLK;
    end

    // REPORTING
    task automatic fail(input string message);
        failures++;
        if (failures <= LISTED)
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    // INPUT AND IDEAL CODE
    function automatic real centre(input int code);
        centre = (code - 512 + 0.5) * LSB;
    endfunction

    function automatic int ideal(input real value);
        ideal = $rtoi($floor(value / LSB)) + 512;
        if (ideal < 0) ideal = 0;
        if (ideal > 1023) ideal = 1023;
    endfunction

    task automatic apply(input real value);
        vin = value;
        VINP = VCM + value / 2.0;
        VINN = VCM - value / 2.0;
    endtask

    // EDGES
    // Every check samples 1 ns after a falling edge, when the registered outputs have settled.
    task automatic step;
        @(negedge CLK);
        #1;
    endtask

    task automatic between_edges;
        #(period / 4.0);
    endtask

    task automatic check_code(input string label);
        int code;
        int expected;

        expected = ideal(vin);
        if ($isunknown(D)) begin
            fail($sformatf("%s: D is unknown (%b), expected %0d", label, D, expected));
            return;
        end
        code = D;
        if (code < expected - TOLERANCE || code > expected + TOLERANCE)
            fail($sformatf("%s: D reads %0d, expected %0d", label, code, expected));
    endtask

    task automatic check_reset_state(input string label);
        if (D !== 10'd0 || DONE !== 1'b0 || SMP !== 1'b1 || CONV !== 1'b0)
            fail($sformatf("%s: D %b, DONE %b, SMP %b, CONV %b, not the reset state", label, D, DONE, SMP, CONV));
    endtask

    // Steps through one frame from a sampling start, checking the edges at which SMP falls and
    // DONE rises, counted from the current position, and the code.
    task automatic frame(input int smp_edge, input int done_edge, input string label);
        int smp_seen;
        int done_seen;

        smp_seen = 0;
        done_seen = 0;
        for (int k = 1; k <= done_edge + 2 && done_seen == 0; k++) begin
            step();
            if (smp_seen == 0 && SMP !== 1'b1) smp_seen = k;
            if (DONE === 1'b1) done_seen = k;
        end
        if (smp_seen != smp_edge)
            fail($sformatf("%s: SMP fell at falling edge %0d, expected %0d", label, smp_seen, smp_edge));
        if (done_seen == 0)
            fail($sformatf("%s: no DONE within %0d falling edges", label, done_edge + 2));
        else if (done_seen != done_edge)
            fail($sformatf("%s: DONE rose at falling edge %0d, expected %0d", label, done_seen, done_edge));
        if (done_seen != 0)
            check_code(label);
    endtask

    // Converts one input applied at the start of a sampling phase, that is just after a DONE.
    task automatic convert(input real value, input string label);
        apply(value);
        frame(6, 16, label);
    endtask

    // Holds EN low for a few cycles, expecting the reset state at once and no DONE, then releases it
    // between edges. The release takes two falling edges, so SMP falls at the 8th and DONE comes at the 18th.
    task automatic power_cycle(input real value, input string label);
        between_edges();
        EN = 1'b0;
        #0.1;
        check_reset_state({label, ", just after EN fell"});
        repeat (4) begin
            step();
            check_reset_state({label, ", EN low"});
        end
        apply(value);
        between_edges();
        EN = 1'b1;
        frame(8, 18, {label, ", first conversion after EN rose"});
    endtask

    // Changes SPEED, with the clock, inside the given cycle of a frame (0 to 14, after a DONE). SPD
    // follows at the 3rd falling edge, where the frame restarts with a full sampling phase. Only a change
    // inside cycle 14 lets the DONE of its own frame through.
    task automatic speed_change(input logic value, input int cycle, input int code, input string label);
        logic [9:0] held;

        watch = 1'b0;
        apply(centre(code));
        repeat (cycle + 1) step();
        held = D;
        between_edges();
        SPEED = value;
        period = value ? FAST : SLOW;

        for (int k = 1; k <= 3; k++) begin
            step();
            if (cycle == 14 && k == 1) begin
                if (DONE !== 1'b1)
                    fail($sformatf("%s: no DONE for the frame before the change", label));
                else
                    check_code({label, ", frame before the change"});
                held = D;
            end else begin
                if (DONE !== 1'b0) begin
                    fail($sformatf("%s: DONE at falling edge %0d after the change", label, k));
                    held = D;
                end else if (D !== held) begin
                    fail($sformatf("%s: D changed from %0d to %0d without DONE", label, held, D));
                end
            end
            if (dut.SPD !== (k == 3 ? value : ~value))
                fail($sformatf("%s: SPD is %b at falling edge %0d after the change", label, dut.SPD, k));
        end
        if (SMP !== 1'b1 || CONV !== 1'b0)
            fail($sformatf("%s: SMP %b, CONV %b where SPD changed, not sampling", label, SMP, CONV));

        apply(centre(1023 - code));
        frame(6, 16, {label, ", first frame at the new rate"});
        watch = 1'b1;
    endtask

    // FRAME MONITOR
    // Counts the cycles from one DONE to the next while watch is set.
    int frame_cycles = -1;
    int smp_cycles;
    int conv_cycles;

    always @(negedge CLK) begin
        #1;
        if (!watch) begin
            frame_cycles = -1;
        end else begin
            if (SMP === CONV || $isunknown(SMP) || $isunknown(CONV))
                fail($sformatf("SMP %b and CONV %b are not complementary", SMP, CONV));
            if (DONE === 1'b1) begin
                if (frame_cycles >= 0 && (frame_cycles != 16 || smp_cycles != 6 || conv_cycles != 10))
                    fail($sformatf("frame of %0d cycles with SMP high for %0d and CONV for %0d, expected 16, 6 and 10",
                                   frame_cycles, smp_cycles, conv_cycles));
                frame_cycles = 0;
                smp_cycles = 0;
                conv_cycles = 0;
            end
            if (frame_cycles >= 0) begin
                frame_cycles++;
                smp_cycles += SMP === 1'b1;
                conv_cycles += CONV === 1'b1;
                if (frame_cycles > 16) begin
                    fail("no DONE within 16 cycles of the last");
                    frame_cycles = -1;
                end
            end
        end
    end

    // DONE PULSE
    // D must hold while DONE is high, and DONE must last one clock period.
    real        done_rise;
    logic [9:0] done_code;

    always @(posedge DONE) begin
        done_rise = $realtime;
        #0.5;
        done_code = D;
        wait (DONE !== 1'b1 || D !== done_code);
        if (watch && DONE === 1'b1)
            fail($sformatf("D changed from %0d to %0d while DONE was high", done_code, D));
        wait (DONE !== 1'b1);
        if (watch && ($realtime - done_rise > period + 0.01 || $realtime - done_rise < period - 0.01))
            fail($sformatf("DONE high for %0.2f ns, expected one period of %0.2f ns", $realtime - done_rise, period));
    end

    // WATCHDOG
    initial begin
        #50.0e6;
        fail("bench did not finish within 50 ms");
        $display("failures = %0d", failures);
        $finish(0);
    end

    // SEQUENCE
    initial begin
        static int fast_codes [] = '{0, 1, 2, 255, 256, 341, 511, 512, 513, 682, 767, 768, 967, 1021, 1022, 1023};
        static int slow_codes [] = '{0, 1, 127, 511, 512, 513, 900, 967, 1022, 1023};

        // First conversion after power-up
        apply(centre(700));
        repeat (6) step();
        check_reset_state("before EN rose");
        between_edges();
        EN = 1'b1;
        frame(8, 18, "first conversion after power-up");
        watch = 1'b1;

        // Codes at 250 kS/s
        foreach (fast_codes[k])
            convert(centre(fast_codes[k]), $sformatf("code %0d at 250 kS/s", fast_codes[k]));
        convert(1.02 * VREF, "over range at 250 kS/s");
        convert(-1.02 * VREF, "under range at 250 kS/s");
        for (int code = 0; code < 1024; code++)
            convert(centre(code), $sformatf("sweep, code %0d", code));

        // EN low mid-frame and during DONE
        watch = 1'b0;
        apply(centre(300));
        repeat (9) step();
        power_cycle(centre(513), "EN low mid-frame");
        power_cycle(centre(967), "EN low while DONE high");
        watch = 1'b1;
        convert(centre(40), "code 40 after the EN tests");

        // Codes at 16 kS/s
        speed_change(1'b0, 8, 600, "SPEED low in cycle 8");
        foreach (slow_codes[k])
            convert(centre(slow_codes[k]), $sformatf("code %0d at 16 kS/s", slow_codes[k]));
        watch = 1'b0;
        apply(centre(200));
        repeat (9) step();
        power_cycle(centre(800), "EN low mid-frame at 16 kS/s");
        watch = 1'b1;

        // SPEED changes late in the frame
        speed_change(1'b1, 13, 100, "SPEED high in cycle 13");
        convert(centre(513), "code 513 after the change in cycle 13");
        speed_change(1'b0, 14, 650, "SPEED low in cycle 14");
        speed_change(1'b1, 2, 967, "SPEED high in cycle 2");
        convert(centre(512), "code 512 after the SPEED changes");

        if (failures > LISTED)
            $display("(%0d further failures not listed)", failures - LISTED);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
