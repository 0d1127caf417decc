// ---------------------------------------------------------------------------
// levelgate_ctrl_cosim.sv    Controller with vector ports for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// ngspice lists the d_cosim nodes most significant bit first, so the
// instance line reads [clk arst_n enable bit_in] [en rst dout dvalid ovl].
module levelgate_ctrl_cosim (
    input  logic [3:0] inputs,
    output logic [4:0] outputs
);

    levelgate_ctrl controller (
        .clk    (inputs[3]),
        .arst_n (inputs[2]),
        .enable (inputs[1]),
        .bit_in (inputs[0]),
        .en     (outputs[4]),
        .rst    (outputs[3]),
        .dout   (outputs[2]),
        .dvalid (outputs[1]),
        .ovl    (outputs[0])
    );

endmodule
