// ---------------------------------------------------------------------------
// levelgate_ctrl_reset_tb.sv    Unknown outputs around asynchronous reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module levelgate_ctrl_reset_tb;

    localparam real PERIOD = 400.0;

    logic clk = 1'b0;
    logic arst_n;
    logic enable;
    logic bit_in;
    logic en, rst, dout, dvalid, ovl;

    always #(PERIOD / 2) clk = ~clk;

    levelgate_ctrl dut (
        .clk    (clk),
        .arst_n (arst_n),
        .enable (enable),
        .bit_in (bit_in),
        .en     (en),
        .rst    (rst),
        .dout   (dout),
        .dvalid (dvalid),
        .ovl    (ovl)
    );

    // ------------------------------------------------------------------------
    // Unknown count
    // ------------------------------------------------------------------------
    int unknown = 0;
    int samples = 0;

    task automatic count_unknown(input string when);
        logic [4:0] outputs;
        int found;
        outputs = {en, rst, dout, dvalid, ovl};
        found = 0;
        for (int index = 0; index < 5; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                found++;
        samples++;
        unknown += found;
        if (found != 0)
            $display("fail: %0d unknown outputs %b %s (at %0t)", found, outputs, when, $time);
    endtask

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // en and rst leave on the falling edge
    task automatic falls(input int count);
        repeat (count) @(negedge clk);
        #1;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 0, " ns", 0);
        // reset from power-up with unknown inputs and the clock running
        arst_n = 1'bx;
        enable = 1'bx;
        bit_in = 1'bx;
        #50;
        arst_n = 1'b0;
        #1;
        count_unknown("as arst_n falls, inputs unknown");
        edges(1);
        count_unknown("one edge into reset, inputs unknown");
        edges(5);
        count_unknown("six edges into reset, inputs unknown");

        // known inputs while reset is held
        enable = 1'b1;
        bit_in = 1'b1;
        edges(3);
        count_unknown("in reset, inputs high");
        enable = 1'b0;
        bit_in = 1'b0;
        edges(3);
        count_unknown("in reset, inputs low");

        // release with enable low
        #(PERIOD / 4);
        arst_n = 1'b1;
        #1;
        count_unknown("at release, enable low");
        edges(1);
        count_unknown("one edge after release, enable low");
        falls(1);
        count_unknown("falling edge after release, enable low");
        edges(4);
        count_unknown("five edges after release, enable low");

        // enable and a bitstream, through reset release and the overload flag
        enable = 1'b1;
        for (int index = 0; index < 80; index++) begin
            @(negedge clk);
            bit_in = (index < 40) ? index[0] : 1'b1;
            if (index % 10 == 9)
                count_unknown("running with known inputs");
        end

        // outputs driven unknown, then reset asserted between edges
        enable = 1'bx;
        bit_in = 1'bx;
        edges(3);
        #(PERIOD / 8);
        arst_n = 1'b0;
        #1;
        count_unknown("as arst_n falls after unknown inputs");
        edges(2);
        count_unknown("two edges into the second reset");

        // release with enable high
        enable = 1'b1;
        bit_in = 1'b0;
        edges(1);
        #(PERIOD / 4);
        arst_n = 1'b1;
        #1;
        count_unknown("at release, enable high");
        edges(1);
        count_unknown("one edge after release, enable high");
        falls(1);
        count_unknown("falling edge after release, enable high");
        edges(2);
        count_unknown("three edges after release, enable high");
        falls(1);
        count_unknown("falling edge after en rises");
        edges(20);
        count_unknown("23 edges after release, enable high");
        falls(1);
        count_unknown("falling edge after rst falls");

        $display("%0d samples of 5 outputs", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
