`timescale 1ns/1ps
// Counts the controller output bits left unknown by reset.

module reset_test;

    localparam real PERIOD = 250.0;

    logic       CLK = 1'b0;
    logic       EN = 1'b0;
    logic       SPEED = 1'b1;
    logic       OUTP = 1'b0;
    logic       OUTN = 1'b1;
    logic       SMP;
    logic       CONV;
    logic       SPD;
    logic [9:0] LVL;
    logic [9:0] MID;
    logic [9:0] D;
    logic       DONE;

    logic [33:0] outputs;
    logic [33:0] unknown = '0;
    int          count;

    kosar_ctrl dut (.*);

    assign outputs = {SMP, CONV, SPD, LVL, MID, D, DONE};

    always #(PERIOD / 2) CLK = ~CLK;

    // COMPARATOR PATTERN
    // Alternate decisions so that every code bit is driven.
    always @(posedge CLK) if (CONV) begin
        OUTP <= ~OUTP;
        OUTN <= OUTP;
    end

    // Bitwise test, because Icarus returns 1 for $isunknown of a concatenation.
    task automatic check;
        for (int k = 0; k < 34; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz)
                unknown[k] = 1'b1;
    endtask

    initial begin
        // RESET WITH CLOCK RUNNING
        repeat (8) @(negedge CLK);
        #(PERIOD / 4);
        check();

        // RELEASE BETWEEN EDGES
        #(0.3 * PERIOD);
        EN = 1'b1;
        repeat (40) begin
            @(negedge CLK);
            #(PERIOD / 4);
            check();
        end

        count = 0;
        for (int k = 0; k < 34; k++)
            count += unknown[k];
        $display("unknown_outputs = %0d", count);
        $finish(0);
    end

endmodule
