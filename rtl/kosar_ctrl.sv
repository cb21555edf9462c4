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

    logic       enable_meta;
    logic       enable_sync;
    logic       speed_meta;
    logic       speed_sync;
    logic [3:0] cycle;                  // cycle whose falling edge comes next
    logic       decision;
    logic       restart;
    logic [9:0] lvl_next;

    // RESET SYNCHRONISER
    always_ff @(negedge CLK or negedge EN) begin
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
    always_ff @(negedge CLK) begin
        speed_meta <= SPEED;
        speed_sync <= speed_meta;
        SPD        <= speed_sync;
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
    always_ff @(negedge CLK or negedge enable_sync) begin
        if (!enable_sync) begin
            cycle <= 4'd15;
            SMP   <= 1'b1;
            CONV  <= 1'b0;
            LVL   <= LVL_SAMPLE;
            MID   <= MID_SAMPLE;
            D     <= 10'd0;
            DONE  <= 1'b0;
        end else begin
            LVL      <= lvl_next;
            MID[8:0] <= lvl_next[8:0] ^ LVL[8:0];
            DONE     <= 1'b0;

            if (restart) begin
                cycle  <= 4'd15;
                SMP    <= 1'b1;
                CONV   <= 1'b0;
                MID[9] <= 1'b1;
            end else begin
                cycle <= cycle + 4'd1;
                case (cycle)
                    4'd4: begin
                        SMP  <= 1'b0;
                        CONV <= 1'b1;
                    end
                    4'd13: MID[9] <= 1'b0;
                    4'd14: begin
                        SMP    <= 1'b1;
                        CONV   <= 1'b0;
                        MID[9] <= 1'b1;
                        // The p-side levels hold the complement of b9..b1.
                        D      <= {~LVL[8:0], decision};
                        DONE   <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
