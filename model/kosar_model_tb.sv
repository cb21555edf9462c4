`timescale 1ns/1ps
// Drives the converter model with a ramp, a coherent sine or DC points and writes its codes.

module kosar_model_tb;

    localparam real PI = 3.14159265358979;

    logic       CLK = 1'b0;
    logic       EN = 1'b0;
    logic       SPEED = 1'b1;
    real        VINP;
    real        VINN;
    logic [9:0] D;
    logic       DONE;
    logic       SMP;
    logic       CONV;

    kosar_model dut (.*);

    // RUN SETTINGS
    string mode = "sine";
    string codes_path = "codes.txt";
    string points_path = "points.txt";
    int    samples = 4096;
    int    cycles = 2031;
    real   amplitude = 0.0;                 // differential peak, V; 0 takes -0.1 dBFS
    real   over = 1.04;                     // ramp span against full scale
    real   input_step = 10.0;               // ns between input updates while tracking
    real   period = 250.0;
    real   vref;
    real   vcm;
    real   points [$];
    real   differential = 0.0;
    real   vref_charge = 0.0;
    real   vcm_charge = 0.0;
    int    codes_file;
    int    done_count = 0;

    initial begin
        #0.01;
        forever #(period / 2) CLK = ~CLK;
    end

    // INPUT
    // The sine runs in continuous time and is stepped every input_step while the sampler tracks;
    // ramp and DC points change once a frame, while the top plates float.
    function real sine(input real time_ns);
        sine = amplitude * $sin(2.0 * PI * cycles / (samples * 16.0 * period) * time_ns);
    endfunction

    task apply(input real value);
        VINP = vcm + value / 2.0;
        VINN = vcm - value / 2.0;
    endtask

    always @(posedge SMP) if (mode == "sine") begin
        while (SMP) begin
            apply(sine($realtime));
            #(input_step);
        end
    end

    initial begin
        real value;
        int  file;

        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("codes=%s", codes_path));
        void'($value$plusargs("points=%s", points_path));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("over=%f", over));
        void'($value$plusargs("step=%f", input_step));
        if ($test$plusargs("slow"))
            SPEED = 1'b0;
        period = SPEED ? 250.0 : 3906.25;

        #0.001;
        vref = dut.vref;
        vcm = dut.vcm;
        if (amplitude == 0.0)
            amplitude = vref * (10.0 ** (-0.1 / 20.0));
        if (mode == "points") begin
            file = $fopen(points_path, "r");
            if (file == 0) $fatal(1, "cannot read %s", points_path);
            while ($fscanf(file, "%f\n", value) == 1)
                points.push_back(value);
            $fclose(file);
            samples = points.size();
        end else if (mode != "sine" && mode != "ramp") begin
            $fatal(1, "unknown mode %s", mode);
        end
        if (samples < 1) $fatal(1, "no samples");

        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) $fatal(1, "cannot write %s", codes_path);
        apply(next_input(0));
        #(3.3 * period) EN = 1'b1;
    end

    function real next_input(input int index);
        if (mode == "ramp")
            next_input = vref * over * (2.0 * (index + 0.5) / samples - 1.0);
        else if (mode == "points")
            next_input = points[index];
        else
            next_input = sine($realtime);
    endfunction

    // CODES
    // Every conversion after EN is written; the first is valid by design. D is read 1 ps after DONE rises:
    // the controller loads D and DONE on the same edge but through different clock gates, so at the edge
    // itself the bench could see DONE before D.
    always @(posedge DONE) begin
        #0.001;
        $fdisplay(codes_file, "%0d", D);
        if (done_count > 0) begin
            vref_charge += dut.conversion_vref;
            vcm_charge += dut.conversion_vcm;
        end
        done_count++;
        if (done_count < samples) begin
            if (mode != "sine") apply(next_input(done_count));
        end else begin
            $fclose(codes_file);
            // Charge per conversion in units of Cu VREF, Cu = CT/512 of the p side.
            if (done_count > 1) begin
                $display("vref_charge_cu = %.1f", vref_charge / (done_count - 1) / (dut.vref * unit()));
                $display("vcm_charge_cu = %.1f", vcm_charge / (done_count - 1) / (dut.vref * unit()));
            end
            $finish;
        end
    end

    function real unit;
        unit = 0.0;
        for (int k = 0; k < 12; k++)
            unit += dut.cap[0][k];
        unit = unit / 512.0;
    endfunction

endmodule
