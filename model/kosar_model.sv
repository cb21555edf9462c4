`timescale 1ns/1ps
// Real-number model of the KOSAR converter around its own controller.

module kosar_model (
    input  logic       CLK,
    input  logic       EN,
    input  logic       SPEED,
    input  real        VINP,
    input  real        VINN,
    output logic [9:0] D,
    output logic       DONE,
    output logic       SMP,
    output logic       CONV
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  P = 0;                  // sides
    localparam int  N = 1;
    localparam int  CAPS = 13;              // C0..C8, CD, trims on C8 and C7, Cp
    localparam int  CD = 9;
    localparam int  TRIM8 = 10;
    localparam int  TRIM7 = 11;
    localparam int  CP = 12;
    localparam int  RON_POINTS = 10;        // Ron at 0, 0.1 .. 0.9 V

    // PARAMETERS
    // Read from the file named by +model=, as 'name value' lines; capacitances in fF.
    real vref = 0.9;
    real vcm = 0.45;
    real temperature = 300.15;
    real r_source = 1.0e3;
    real offset = 0.0;                      // differential input at which the decision flips
    real noise = 0.0;                       // comparator input noise, rms
    real ph1_fast = 30.0;                   // PH1 width at 250 kS/s, ns
    real ph1_slow = 500.0;                  // PH1 width at 16 kS/s, ns
    real cap [2][CAPS];
    real ron [RON_POINTS];
    int  seed = 1;

    // STATE
    localparam int VREF_SOURCE = 0;         // what each bottom plate hangs on
    localparam int VCM_SOURCE = 1;
    localparam int OTHER_SOURCE = 2;        // ground, the input, or VSS for Cp
    real top [2];                           // top-plate voltages
    real level [2][CAPS];                   // bottom-plate voltage of each capacitor
    int  source [2][CAPS];
    real on_source [2][3];                  // capacitance hanging on each source
    real total [2];                         // every capacitor on the top node
    real sampled [2];                       // CT plus Cp, without the trim plates
    real shift [2];                         // sum of C dV of the plates moved at this instant
    real moved [2][3];                      // the same, by the source the plates moved to
    real tracked_at = 0.0;                  // time of the last sampler step
    real input_at [2];                      // input at that step
    real vref_charge = 0.0;                 // drawn since the last sampling instant, fC
    real vcm_charge = 0.0;
    real conversion_vref = 0.0;             // drawn over the last whole frame, fC
    real conversion_vcm = 0.0;
    logic       ph1 = 1'b0;
    logic       joined = 1'b0;              // trim plates on their bits
    logic       cd_mid = 1'b0;              // MID[9] at the last plate move
    int         changes = 0;                // plate moves and tracked input steps so far
    logic [53:0] checked = '1;              // changes, LVL, MID, PH1 and JOIN after the last full pass
    real        checked_vinp = -1.0;
    real        checked_vinn = -1.0;
    logic       OUTP = 1'b0;
    logic       OUTN = 1'b0;
    logic       SPD;
    logic [9:0] LVL;
    logic [9:0] MID;

    kosar_ctrl ctrl (.*);

    // PARAMETER FILE
    initial begin
        string path;
        string name;
        real   value;
        int    file;
        int    index;
        static real units [CAPS] = '{1, 2, 4, 8, 16, 32, 64, 126, 254, 1, 2, 2, 4};

        // Design values, where no file is given: 6.3 fF units, and a Cp as large as the four trim
        // units, which then take out its gain error exactly.
        for (int k = 0; k < CAPS; k++) begin
            cap[P][k] = 6.3 * units[k];
            cap[N][k] = 6.3 * units[k];
        end
        for (int k = 0; k < RON_POINTS; k++)
            ron[k] = 0.0;

        if ($value$plusargs("model=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "cannot read %s", path);
            while ($fscanf(file, "%s %f\n", name, value) == 2) begin
                if (name == "vref") vref = value;
                else if (name == "vcm") vcm = value;
                else if (name == "temperature") temperature = value;
                else if (name == "r_source") r_source = value;
                else if (name == "offset") offset = value;
                else if (name == "noise") noise = value;
                else if (name == "ph1_fast") ph1_fast = value;
                else if (name == "ph1_slow") ph1_slow = value;
                else if (name == "seed") seed = $rtoi(value);
                else if ($sscanf(name, "ron%d", index) == 1 && index >= 0 && index < RON_POINTS) ron[index] = value;
                else if ($sscanf(name, "cap_p%d", index) == 1 && index >= 0 && index < CAPS) cap[P][index] = value;
                else if ($sscanf(name, "cap_n%d", index) == 1 && index >= 0 && index < CAPS) cap[N][index] = value;
                else $fatal(1, "unknown model parameter %s", name);
            end
            if (!$feof(file))
                $fatal(1, "unreadable line in %s", path);
            $fclose(file);
        end

        // The static transfer, for DNL and INL, is taken without kT/C and comparator noise.
        if ($test$plusargs("noiseless")) begin
            noise = 0.0;
            temperature = 0.0;
        end

        for (int s = P; s <= N; s++) begin
            total[s] = 0.0;
            for (int k = 0; k < CAPS; k++) begin
                total[s] += cap[s][k];
                level[s][k] = 0.0;
                source[s][k] = OTHER_SOURCE;
            end
            for (int k = 0; k < 3; k++) begin
                on_source[s][k] = 0.0;
                moved[s][k] = 0.0;
            end
            on_source[s][OTHER_SOURCE] = total[s];
            sampled[s] = total[s] - cap[s][TRIM8] - cap[s][TRIM7];
            shift[s] = 0.0;
            top[s] = vcm;
            input_at[s] = vcm;
        end
    end

    // BOTTOM-PLATE LEVELS
    // A capacitor in MID passes through VCM while PH1 is high, and CD follows MID[9] alone. The
    // n side takes the complement of every level. The trim plates follow the input until they join
    // their bits after the sampling instant.
    task plate_level(input int s, input int k, output real voltage, output int from);
        int   index;
        logic high;

        index = k == TRIM8 ? 8 : (k == TRIM7 ? 7 : (k == CD ? 9 : k));
        high = LVL[index] ^ (s == N);
        if (k == CP) begin
            voltage = 0.0;
            from = OTHER_SOURCE;
        end else if ((k == TRIM8 || k == TRIM7) && !joined) begin
            voltage = s == P ? VINP : VINN;
            from = OTHER_SOURCE;
        end else if (index == 9 ? MID[9] : (MID[index] && ph1)) begin
            voltage = vcm;
            from = VCM_SOURCE;
        end else begin
            voltage = high ? vref : 0.0;
            from = high ? VREF_SOURCE : OTHER_SOURCE;
        end
    endtask

    task move(input int s, input int k);
        real voltage;
        int  from;

        plate_level(s, k, voltage, from);
        if (voltage == level[s][k] && from == source[s][k]) return;
        changes++;
        shift[s] += cap[s][k] * (voltage - level[s][k]);
        moved[s][from] += cap[s][k] * (voltage - level[s][k]);
        on_source[s][source[s][k]] -= cap[s][k];
        on_source[s][from] += cap[s][k];
        level[s][k] = voltage;
        source[s][k] = from;
    endtask

    // TOP NODE
    // The top plate holds its charge Q = sum C_k (x - V_k), with Cp to VSS, so plates that move
    // together shift it by sum C_k dV_k / sum C_k. Each source delivers C dV to the plates that
    // moved onto it, less dx times every capacitance it holds.
    task settle;
        real step;

        for (int s = P; s <= N; s++) begin
            step = shift[s] / total[s];
            top[s] += step;
            vref_charge += moved[s][VREF_SOURCE] - step * on_source[s][VREF_SOURCE];
            vcm_charge += moved[s][VCM_SOURCE] - step * on_source[s][VCM_SOURCE];
            shift[s] = 0.0;
            for (int k = 0; k < 3; k++)
                moved[s][k] = 0.0;
        end
    endtask

    // At a PH1 edge only the plates in MID and CD can move. Every plate is checked in reset and at
    // the end of each PH1 while sampling, which sets the sampling state after power-up. A full pass
    // is skipped when nothing it reads has changed since the last one, since it would move no plate.
    task move_plates(input logic every);
        if (!every && MID[8:0] == '0 && MID[9] == cd_mid)
            return;
        cd_mid = MID[9];
        if (every && checked == {changes, LVL, MID, ph1, joined} && checked_vinp == VINP && checked_vinn == VINN)
            return;
        for (int s = P; s <= N; s++) begin
            for (int k = 0; k < 9; k++)
                if (every || MID[k]) begin
                    move(s, k);
                    if (k == 8) move(s, TRIM8);
                    if (k == 7) move(s, TRIM7);
                end
            move(s, CD);
        end
        settle;
        if (every) begin
            checked = {changes, LVL, MID, ph1, joined};
            checked_vinp = VINP;
            checked_vinn = VINN;
        end
    endtask

    task move_trims;
        for (int s = P; s <= N; s++) begin
            move(s, TRIM8);
            move(s, TRIM7);
        end
        settle;
    endtask

    // SAMPLER
    // While SMP is high the top plate follows the input through (R_source + Ron(x)) (CT + Cp), with
    // Ron read from the block bench at this corner. The input is held between steps.
    function real on_resistance(input real voltage);
        real position;
        int  below;

        position = voltage / 0.1;
        if (position <= 0.0) return ron[0];
        if (position >= RON_POINTS - 1) return ron[RON_POINTS - 1];
        below = $rtoi(position);
        on_resistance = ron[below] + (ron[below + 1] - ron[below]) * (position - below);
    endfunction

    // The input is taken as linear between steps, so for a slope a over the step h:
    // x(h) = u(h) - a tau + (x(0) - u(0) + a tau) exp(-h / tau).
    function real tracked(input int s, input real input_voltage, input real step);
        real tau;
        real slope;

        tau = (r_source + on_resistance(top[s])) * sampled[s] * 1.0e-6;
        slope = (input_voltage - input_at[s]) / step;
        tracked = input_voltage - slope * tau + (top[s] - input_at[s] + slope * tau) * $exp(-step / tau);
    endfunction

    task track(input logic tracking);
        real step;
        real previous;

        step = $realtime - tracked_at;
        tracked_at = $realtime;
        if (tracking && step > 0.0) begin
            for (int s = P; s <= N; s++) begin
                previous = top[s];
                top[s] = tracked(s, s == P ? VINP : VINN, step);
                vref_charge -= (top[s] - previous) * on_source[s][VREF_SOURCE];
                vcm_charge -= (top[s] - previous) * on_source[s][VCM_SOURCE];
            end
            changes++;
            level[P][TRIM8] = VINP;
            level[P][TRIM7] = VINP;
            level[N][TRIM8] = VINN;
            level[N][TRIM7] = VINN;
        end
        input_at[P] = VINP;
        input_at[N] = VINN;
    endtask

    always @(VINP or VINN) track(SMP);

    // SAMPLING INSTANT
    // The sampled charge carries the kT/C noise of CT plus Cp a side. The trim plates join their
    // bits 0.7 ns later, as in the core.
    function real gaussian(input real sigma);
        gaussian = sigma * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    always @(negedge SMP) if (EN) begin
        track(1'b1);
        for (int s = P; s <= N; s++)
            top[s] += gaussian($sqrt(BOLTZMANN * temperature / (sampled[s] * 1.0e-15)));
        conversion_vref = vref_charge;
        conversion_vcm = vcm_charge;
        vref_charge = 0.0;
        vcm_charge = 0.0;
        #0.7 joined = 1'b1;
        move_trims;
    end

    always @(posedge SMP) begin
        tracked_at = $realtime;
        input_at[P] = VINP;
        input_at[N] = VINN;
        joined = 1'b0;
        move_trims;
    end

    // PH1
    // A pulse after every falling clock edge, short at 250 kS/s and long at 16 kS/s.
    always @(negedge CLK) begin
        #0.2 ph1 = 1'b1;
        move_plates(1'b0);
        #(SPD ? ph1_fast : ph1_slow) ph1 = 1'b0;
        move_plates(SMP);
    end

    always @(negedge EN) #0.2 move_plates(1'b1);

    // COMPARATOR
    // Fires on CLKC = CLK and CONV; its output latch clears at once and holds the decision.
    always @(posedge CLK) if (CONV) begin
        OUTP = 1'b0;
        OUTN = 1'b0;
        #1;
        if (top[P] - top[N] - offset + gaussian(noise) > 0.0)
            OUTP = 1'b1;
        else
            OUTN = 1'b1;
    end

endmodule
