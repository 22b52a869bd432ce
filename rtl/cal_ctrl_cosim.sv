// One input vector and one output vector around cal_ctrl, so that d_cosim sees a fixed bit order.
`timescale 1ns / 1ps

module cal_ctrl_cosim (
    input  logic [2:0]  inputs,  // clk, rst_n, cmp
    output logic [18:0] outputs  // trim[6:0], cmp_clk, swap, cmp_en, done, offset[7:0]
);

    cal_ctrl #(
        .SETTLE_CYCLES(6),
        .WAIT_CYCLES(16)
    ) logic_core (
        .clk    (inputs[2]),
        .rst_n  (inputs[1]),
        .cmp    (inputs[0]),
        .trim   (outputs[18:12]),
        .cmp_clk(outputs[11]),
        .swap   (outputs[10]),
        .cmp_en (outputs[9]),
        .done   (outputs[8]),
        .offset (outputs[7:0])
    );

endmodule
