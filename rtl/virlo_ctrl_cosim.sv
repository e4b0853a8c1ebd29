// Wake controller with one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

module virlo_ctrl_cosim (
    input  logic [7:0] pins_in,   // CLK EN BIAS_OK CMP1 CMP0 HOLD2 HOLD1 HOLD0
    output logic [5:0] pins_out   // WUP ARMED NORMAL SETTLE_SF SETTLE_OA SETTLE_AMP2
);

    // d_cosim with Icarus maps the first node of each bracket to the MSB
    virlo_ctrl core (
        .CLK         (pins_in[7]),
        .EN          (pins_in[6]),
        .BIAS_OK     (pins_in[5]),
        .CMP         (pins_in[4:3]),
        .HOLD        (pins_in[2:0]),
        .WUP         (pins_out[5]),
        .ARMED       (pins_out[4]),
        .NORMAL      (pins_out[3]),
        .SETTLE_SF   (pins_out[2]),
        .SETTLE_OA   (pins_out[1]),
        .SETTLE_AMP2 (pins_out[0])
    );

endmodule
