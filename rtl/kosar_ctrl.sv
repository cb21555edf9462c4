// Successive-approximation sequencer of the KOSAR converter.

module kosar_ctrl (
    input  logic       CLK,
    input  logic       EN,
    input  logic       SPEED,
    input  logic       OUTP,
    input  logic       OUTN,
    output logic       SMP,
    output logic       CONV,
    output logic       SPD,
    output logic [9:0] LVL,
    output logic [9:0] MID,
    output logic [9:0] D,
    output logic       DONE
);

    // C8 at VREF, C7..C0 at ground, CD held at VCM
    // LVL[9] stays high, so CD moves on MID[9] alone: the drivers see LVL later than MID, and a level
    // changing on the edge where MID[9] falls would put CD on the old rail for that delay.
    localparam logic [9:0] LVL_SAMPLE = 10'b11_0000_0000;
    localparam logic [9:0] MID_SAMPLE = 10'b10_0000_0000;

    logic       clock_n;                // CLK inverted, shared by every register
    logic       sync_enable;
    logic       frame_enable;
    logic       high_enable;
    logic       middle_enable;
    logic       low_enable;
    logic       count_enable;
    logic       sync_clock;
    logic       frame_clock;
    logic       high_clock;
    logic       middle_clock;
    logic       low_clock;
    logic       count_clock;

    logic       enable_meta;
    logic       enable_sync;
    logic       speed_meta;
    logic       speed_sync;
    logic [3:0] cycle;                  // cycle whose falling edge comes next
    logic       cycle_low;              // cycle[0]
    logic [2:0] cycle_high;             // cycle[3:1]
    logic       decision;
    logic       restart;
    logic [9:0] lvl_next;
    logic [9:0] mid_next;
    logic [9:0] level_change;
    logic [9:0] code;
    logic [3:0] cycle_next;
    logic       smp_next;
    logic       conv_next;
    logic [9:0] d_next;
    logic       done_next;

    logic [2:0] level_high;             // LVL[8:6]
    logic [2:0] level_middle;           // LVL[5:3]
    logic [2:0] level_low;              // LVL[2:0]
    logic [2:0] mid_high;
    logic [2:0] mid_middle;
    logic [2:0] mid_low;
    logic       mid_cd;                 // MID[9]
    logic [5:0] code_high;              // D[9:4]
    logic [3:0] code_low;               // D[3:0]

    assign cycle = {cycle_high, cycle_low};
    assign LVL   = {1'b1, level_high, level_middle, level_low};
    assign MID   = {mid_cd, mid_high, mid_middle, mid_low};
    assign D     = {code_high, code_low};

    // CLOCKS
    // Every register takes the falling edge of CLK from one inverter. Registers that change on few edges
    // of a frame take it through a clock gate, whose enable covers every edge at which one of them can change.
    // No clock net drives more than eight pins, the Liberty fanout limit, so the nets need no clock tree.
`ifdef SYNTHESIS
    sg13g2_inv_1 clock_inverter (.A(CLK), .Y(clock_n));
`else
    assign clock_n = ~CLK;
`endif

    kosar_ctrl_clock_gate sync_gate   (.CLK(clock_n), .ENABLE(sync_enable),   .GCLK(sync_clock));
    kosar_ctrl_clock_gate frame_gate  (.CLK(clock_n), .ENABLE(frame_enable),  .GCLK(frame_clock));
    kosar_ctrl_clock_gate high_gate   (.CLK(clock_n), .ENABLE(high_enable),   .GCLK(high_clock));
    kosar_ctrl_clock_gate middle_gate (.CLK(clock_n), .ENABLE(middle_enable), .GCLK(middle_clock));
    kosar_ctrl_clock_gate low_gate    (.CLK(clock_n), .ENABLE(low_enable),    .GCLK(low_clock));
    kosar_ctrl_clock_gate count_gate  (.CLK(clock_n), .ENABLE(count_enable),  .GCLK(count_clock));

    // RESET SYNCHRONISER
    always_ff @(posedge sync_clock or negedge EN) begin
        if (!EN) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    // SPEED SYNCHRONISER
    // EN does not reset this chain, so SPD follows SPEED through power-down.
    always_ff @(posedge clock_n)
        speed_meta <= SPEED;

    always_ff @(posedge sync_clock) begin
        speed_sync <= speed_meta;
        SPD        <= speed_sync;
    end

    // D[3:0] is written at f_14 only, so it shares the synchronisers' gate.
    always_ff @(posedge sync_clock or negedge enable_sync) begin
        if (!enable_sync)
            code_low <= 4'd0;
        else
            code_low <= d_next[3:0];
    end

    // DECISION AND ABANDON
    // An undecided comparison leaves both outputs low and reads as 0.
    assign decision = OUTP & ~OUTN;

    // A frame that ran partly at the other clock rate must not be marked valid,
    // so a SPEED change still in the first stage also stops the last edge.
    assign restart = (speed_sync != SPD) || (cycle == 4'd14 && speed_meta != SPD);

    // DAC LEVELS
    always_comb begin
        lvl_next = LVL;
        if (restart || cycle == 4'd14) begin
            lvl_next = LVL_SAMPLE;
        end else if (cycle >= 4'd5 && cycle <= 4'd13) begin
            lvl_next[4'd13 - cycle] = ~decision;
            if (cycle != 4'd13)
                lvl_next[4'd12 - cycle] = 1'b1;
        end
    end

    // SEQUENCER
    // The p-side levels hold the complement of b9..b1.
    assign code         = {~LVL[8:0], decision};
    assign level_change = lvl_next ^ LVL;

    always_comb begin
        cycle_next  = cycle + 4'd1;
        smp_next    = SMP;
        conv_next   = CONV;
        mid_next    = level_change;
        mid_next[9] = mid_cd;
        d_next      = D;
        done_next   = 1'b0;

        if (restart) begin
            cycle_next  = 4'd15;
            smp_next    = 1'b1;
            conv_next   = 1'b0;
            mid_next[9] = 1'b1;
        end else begin
            case (cycle)
                4'd4: begin
                    smp_next  = 1'b0;
                    conv_next = 1'b1;
                end
                4'd13: mid_next[9] = 1'b0;
                4'd14: begin
                    smp_next    = 1'b1;
                    conv_next   = 1'b0;
                    mid_next[9] = 1'b1;
                    d_next      = code;
                    done_next   = 1'b1;
                end
                default: ;
            endcase
        end
    end

    // GATE ENABLES
    // A level bit is written at the two edges of its own comparison, at f_14 and on a restart. Its MID
    // bit is then high for one cycle and needs one more edge to fall.
    // Every gate also opens while enable_sync is low. A simulator gives the asynchronous reset only on its
    // falling edge, and a two-state one (Verilator in d_cosim) starts with enable_sync already low, so a
    // register behind a shut gate would keep its power-up value; with the gate open, the clocked reset
    // branch loads it. The flip-flops themselves are held by the level of their reset pin.
    assign count_enable  = !enable_sync || cycle_low || restart;
    assign sync_enable   = !enable_sync || speed_meta != speed_sync || speed_sync != SPD || cycle == 4'd14;
    assign frame_enable  = !enable_sync || restart || cycle == 4'd4 || cycle == 4'd14;
    assign high_enable   = !enable_sync || restart || (cycle >= 4'd5 && cycle <= 4'd7) || cycle == 4'd14 || |mid_high;
    assign middle_enable = !enable_sync || restart || (cycle >= 4'd7 && cycle <= 4'd10) || cycle == 4'd14 || |mid_middle;
    assign low_enable    = !enable_sync || restart || (cycle >= 4'd10 && cycle <= 4'd14) || |mid_low || DONE;

    // REGISTERS
    // The upper counter bits move only on a carry out of bit 0 or on a restart.
    always_ff @(posedge clock_n or negedge enable_sync) begin
        if (!enable_sync)
            cycle_low <= 1'b1;
        else
            cycle_low <= cycle_next[0];
    end

    always_ff @(posedge count_clock or negedge enable_sync) begin
        if (!enable_sync)
            cycle_high <= 3'b111;
        else
            cycle_high <= cycle_next[3:1];
    end

    always_ff @(posedge frame_clock or negedge enable_sync) begin
        if (!enable_sync) begin
            SMP       <= 1'b1;
            CONV      <= 1'b0;
            code_high <= 6'd0;
        end else begin
            SMP       <= smp_next;
            CONV      <= conv_next;
            code_high <= d_next[9:4];
        end
    end

    always_ff @(posedge high_clock or negedge enable_sync) begin
        if (!enable_sync) begin
            level_high <= LVL_SAMPLE[8:6];
            mid_high   <= MID_SAMPLE[8:6];
        end else begin
            level_high <= lvl_next[8:6];
            mid_high   <= mid_next[8:6];
        end
    end

    always_ff @(posedge middle_clock or negedge enable_sync) begin
        if (!enable_sync) begin
            level_middle <= LVL_SAMPLE[5:3];
            mid_middle   <= MID_SAMPLE[5:3];
        end else begin
            level_middle <= lvl_next[5:3];
            mid_middle   <= mid_next[5:3];
        end
    end

    always_ff @(posedge low_clock or negedge enable_sync) begin
        if (!enable_sync) begin
            level_low <= LVL_SAMPLE[2:0];
            mid_low   <= MID_SAMPLE[2:0];
            mid_cd    <= MID_SAMPLE[9];
            DONE      <= 1'b0;
        end else begin
            level_low <= lvl_next[2:0];
            mid_low   <= mid_next[2:0];
            mid_cd    <= mid_next[9];
            DONE      <= done_next;
        end
    end

endmodule

// Latch-based clock gate: the kit's integrated cell in synthesis, its function in simulation.
module kosar_ctrl_clock_gate (
    input  logic CLK,
    input  logic ENABLE,
    output logic GCLK
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 latch (.CLK(CLK), .GATE(ENABLE), .GCLK(GCLK));
`else
    logic enabled;

    // The latch is open while CLK is low, so GCLK cannot glitch.
    always_latch
        if (!CLK)
            enabled = ENABLE;

    assign GCLK = CLK & enabled;
`endif

endmodule
