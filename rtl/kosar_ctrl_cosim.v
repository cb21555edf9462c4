// Flat-vector wrapper of kosar_ctrl for the ngspice d_cosim bridge.

module kosar_ctrl_cosim (
    input  logic [4:0]  ctrl_in,
    output logic [33:0] ctrl_out
);

    kosar_ctrl ctrl (
        .CLK  (ctrl_in[4]),
        .EN   (ctrl_in[3]),
        .SPEED(ctrl_in[2]),
        .OUTP (ctrl_in[1]),
        .OUTN (ctrl_in[0]),
        .SMP  (ctrl_out[33]),
        .CONV (ctrl_out[32]),
        .SPD  (ctrl_out[31]),
        .LVL  (ctrl_out[30:21]),
        .MID  (ctrl_out[20:11]),
        .D    (ctrl_out[10:1]),
        .DONE (ctrl_out[0])
    );

endmodule
