`timescale 1ns/1ps
// Dumps the controller inside the self-checking bench over one window of its run.

module power_dump;

    localparam real FAST = 250.0;               // clock periods, ns
    localparam real SLOW = 3906.25;
    localparam int  FAST_FRAMES = 1024;
    localparam int  SLOW_FRAMES = 10;

    string file;
    string window;

    // WINDOWS
    // fast: the code sweep at 250 kS/s, from the first DONE that the bench watches
    // slow: the codes at 16 kS/s, from the end of the first frame at that rate
    // off: EN low in the first power cycle, with the clock running
    initial begin
        if (!$value$plusargs("vcd=%s", file) || !$value$plusargs("window=%s", window))
            $fatal(1, "power_dump needs +vcd=FILE and +window=fast|slow|off");
        $dumpfile(file);

        if (window == "fast") begin
            @(posedge ctrl_bench.watch);
            $dumpvars(0, ctrl_bench.dut.ctrl);
            #(FAST_FRAMES * 16 * FAST);
        end else if (window == "slow") begin
            wait (ctrl_bench.SPEED === 1'b0);
            @(posedge ctrl_bench.watch);
            $dumpvars(0, ctrl_bench.dut.ctrl);
            #(SLOW_FRAMES * 16 * SLOW);
        end else if (window == "off") begin
            @(negedge ctrl_bench.EN);
            #10;
            $dumpvars(0, ctrl_bench.dut.ctrl);
            #(4 * FAST);
        end else begin
            $fatal(1, "unknown window %s", window);
        end

        $dumpflush;
        $finish(0);
    end

endmodule
