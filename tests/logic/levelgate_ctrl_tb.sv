// ---------------------------------------------------------------------------
// levelgate_ctrl_tb.sv    Self-checking testbench around a modulator model
// ---------------------------------------------------------------------------
//
// Enable to reset release, in clk edges after enable rises between two
// rising edges. S1 is the first rising edge that sees enable high. en and rst
// leave on the falling edge that follows the rising edge named in the table.
//
//   rising edge  enable_meta  enable_sync  en_state  rst_state  dvalid  en  rst
//   S1                1            0           0         1         0     0   1
//   S2                1            1           0         1         0     0   1
//   E0                1            1           1         1         0     1   1    en rises
//   E1 .. E15         1            1           1         1         0     1   1
//   E16               1            1           1         0         0     1   0    rst falls, 16 cycles after en
//   E17               1            1           1         0         0     1   0
//   E18               1            1           1         0         1     1   0    dvalid rises
//
// enable falling takes the same three rising edges. On the third, dvalid and
// ovl fall, and en falls and rst rises on the falling edge after it.

`timescale 1ns / 1ps

module levelgate_ctrl_tb;

    localparam real PERIOD     = 400.0;
    localparam int  SYNC_EDGES = 3;
    localparam int  RESET_HOLD = 16;
    localparam int  VALID_LAG  = 2;
    localparam int  RUN_LIMIT  = 32;
    localparam int  MEAN_BITS  = 256;
    localparam real MEAN_TOL   = 0.02;

    // ------------------------------------------------------------------------
    // Clock and design
    // ------------------------------------------------------------------------
    logic clk = 1'b0;
    logic arst_n = 1'b0;
    logic enable = 1'b0;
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
    // Modulator model
    // ------------------------------------------------------------------------
    // The second-order loop, normalised to the reference. It sees en and rst
    // as registered by the controller before each edge.
    localparam real A1 = 0.25;
    localparam real B2 = 0.5;
    localparam real A2 = 0.25;
    localparam real G  = 1.68e-3;

    real  u  = 0.0;
    real  x1 = 0.0;
    real  x2 = 0.0;
    logic model_bit = 1'b1;

    always @(posedge clk) begin : modulator
        real v, x1_next, x2_next;
        if (en) begin
            if (rst) begin
                x1 = 0.0;
                x2 = 0.0;
                model_bit <= 1'b1;
            end else begin
                v       = (x2 >= 0.0) ? 1.0 : -1.0;
                x1_next = x1 + A1 * (u - v) - G * x2;
                x2_next = x2 + B2 * x1 - A2 * v;
                x1      = x1_next;
                x2      = x2_next;
                model_bit <= (x2 >= 0.0);
            end
        end
    end

    // Forced bits replace the model for the exact overload counts
    logic forcing = 1'b0;
    logic forced_bit = 1'b0;

    assign bit_in = forcing ? forced_bit : model_bit;

    // ------------------------------------------------------------------------
    // Check bookkeeping
    // ------------------------------------------------------------------------
    int failures = 0;
    int checks   = 0;

    task automatic expect_true(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("fail: %s (at %0t)", what, $time);
        end
    endtask

    task automatic next_edge();
        @(posedge clk);
        #1;
    endtask

    task automatic next_fall();
        @(negedge clk);
        #1;
    endtask

    task automatic edges(input int count);
        repeat (count) next_edge();
    endtask

    // ------------------------------------------------------------------------
    // Launch edges
    // ------------------------------------------------------------------------
    // en and rst may change only on a falling clk edge, and dout, dvalid and
    // ovl only on a rising one, except while arst_n holds them low.
    bit      monitoring = 1'b0;
    realtime last_rise  = -1.0;
    realtime last_fall  = -1.0;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;

    always @(en or rst)
        if (monitoring && arst_n === 1'b1)
            expect_true($realtime == last_fall, "en and rst change on a falling clk edge");

    always @(dout or dvalid or ovl)
        if (monitoring && arst_n === 1'b1)
            expect_true($realtime == last_rise, "dout, dvalid and ovl change on a rising clk edge");

    // ------------------------------------------------------------------------
    // Running monitors
    // ------------------------------------------------------------------------
    // After every rising edge, dout must hold the bit that bit_in carried into
    // the edge. After every falling edge, ovl must follow the length of the
    // run of equal dout bits counted by the testbench since the rst launched
    // there was last high. The falling-edge checks wait for one rising edge
    // after arst_n is released, because rst stays low until then.
    logic sampled_bit;
    logic previous_dout;
    int   run_count = 0;
    int   edges_since_release = 0;

    always @(posedge clk) sampled_bit = bit_in;

    always @(posedge clk or negedge arst_n)
        if (!arst_n)
            edges_since_release <= 0;
        else
            edges_since_release <= edges_since_release + 1;

    always @(posedge clk) begin
        #1;
        if (monitoring && arst_n)
            expect_true(dout === sampled_bit, "dout is the bit of the previous edge");
    end

    always @(negedge clk) begin
        #1;
        if (monitoring && arst_n && edges_since_release > 0) begin
            if (rst)
                run_count = 0;
            else if (run_count == 0 || dout !== previous_dout)
                run_count = 1;
            else
                run_count++;
            previous_dout = dout;

            expect_true(ovl === (run_count >= RUN_LIMIT), "ovl follows the run of equal bits");
            if (rst)
                expect_true(ovl === 1'b0 && dvalid === 1'b0, "ovl and dvalid low while rst is high");
            if (!en)
                expect_true(rst === 1'b1 && dvalid === 1'b0, "rst high and dvalid low while en is low");
        end
    end

    // ------------------------------------------------------------------------
    // Sequence checks
    // ------------------------------------------------------------------------
    // Raise enable a quarter period after a rising edge, then follow the edge
    // table above, checking en and rst after each falling edge. Ends one
    // rising edge after dvalid rises.
    task automatic start_up(input string label);
        @(posedge clk);
        #(PERIOD / 4);
        enable = 1'b1;

        for (int edge_index = 1; edge_index < SYNC_EDGES; edge_index++) begin
            next_edge();
            next_fall();
            expect_true(en === 1'b0 && rst === 1'b1, {label, ": en low in the synchroniser"});
        end
        next_edge();
        expect_true(en === 1'b0, {label, ": en still low just after the third rising edge"});
        next_fall();
        expect_true(en === 1'b1, {label, ": en rises on the falling edge after the third"});
        expect_true(rst === 1'b1, {label, ": rst high as en rises"});

        for (int edge_index = 1; edge_index < RESET_HOLD; edge_index++) begin
            next_edge();
            next_fall();
            expect_true(rst === 1'b1, {label, ": rst held"});
        end
        next_edge();
        expect_true(rst === 1'b1, {label, ": rst still high just after the 16th rising edge"});
        next_fall();
        expect_true(rst === 1'b0, {label, ": rst falls 16 cycles after en rises"});
        expect_true(dvalid === 1'b0, {label, ": dvalid low as rst falls"});

        for (int edge_index = 1; edge_index < VALID_LAG; edge_index++) begin
            next_edge();
            expect_true(dvalid === 1'b0, {label, ": dvalid low before its lag"});
        end
        next_edge();
        expect_true(dvalid === 1'b1, {label, ": dvalid rises on the second rising edge after rst falls"});
    endtask

    // Lower enable a quarter period after a rising edge. dvalid falls on the
    // third rising edge, en and rst change together on the falling edge after.
    task automatic shut_down(input string label);
        @(posedge clk);
        #(PERIOD / 4);
        enable = 1'b0;

        for (int edge_index = 1; edge_index < SYNC_EDGES; edge_index++) begin
            next_edge();
            next_fall();
            expect_true(en === 1'b1 && rst === 1'b0, {label, ": en and rst held in the synchroniser"});
        end
        next_edge();
        expect_true(dvalid === 1'b0, {label, ": dvalid falls on the third rising edge"});
        expect_true(ovl === 1'b0, {label, ": ovl cleared on the third rising edge"});
        expect_true(en === 1'b1 && rst === 1'b0, {label, ": en and rst held until the falling edge"});
        next_fall();
        expect_true(en === 1'b0, {label, ": en falls on the falling edge after the third"});
        expect_true(rst === 1'b1, {label, ": rst rises with en falling"});
    endtask

    // Mean of dout as +1 and -1 over the bits that follow dvalid
    task automatic measure_mean();
        int  ones;
        real mean;
        ones = 0;
        for (int index = 0; index < MEAN_BITS; index++) begin
            next_edge();
            expect_true(dvalid === 1'b1, "dvalid stays high while running");
            ones += dout;
        end
        mean = 2.0 * ones / MEAN_BITS - 1.0;
        expect_true(mean > u - MEAN_TOL && mean < u + MEAN_TOL, "bitstream mean near the input");
        $display("bitstream mean %0.4f at input %0.2f over %0d bits", mean, u, MEAN_BITS);
    endtask

    // Forced bits change half a period after an edge
    task automatic force_bits(input logic value, input int count);
        repeat (count) begin
            @(negedge clk);
            forced_bit = value;
            next_edge();
        end
    endtask

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------
    int overload_edges;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #(PERIOD * 2.3);
        arst_n = 1'b1;
        next_edge();
        next_fall();
        expect_true(en === 1'b0 && rst === 1'b1, "rst high while enable is low after reset");
        monitoring = 1'b1;
        edges(3);

        // start-up and bitstream mean at +0.5
        u = 0.5;
        start_up("first start");
        measure_mean();

        // overload flag on forced bits: 31 equal bits, then exactly 32
        forcing = 1'b1;
        force_bits(1'b0, 1);
        force_bits(1'b1, RUN_LIMIT - 1);
        expect_true(ovl === 1'b0, "ovl low after 31 equal bits");
        force_bits(1'b0, 1);
        expect_true(ovl === 1'b0, "ovl low on the differing bit");
        force_bits(1'b0, RUN_LIMIT - 2);
        expect_true(ovl === 1'b0, "ovl low after 31 equal zeros");
        force_bits(1'b0, 1);
        expect_true(ovl === 1'b1, "ovl rises on the 32nd equal zero");
        force_bits(1'b0, 40);
        expect_true(ovl === 1'b1, "ovl stays high on a longer run");
        force_bits(1'b1, 1);
        expect_true(ovl === 1'b0, "ovl falls on the first differing bit");
        force_bits(1'b0, 5);
        forcing = 1'b0;

        // overload of the model above full scale, then enable falling
        u = 1.5;
        overload_edges = 0;
        while (ovl !== 1'b1 && overload_edges < 200) begin
            next_edge();
            overload_edges++;
        end
        expect_true(ovl === 1'b1, "model overload raises ovl");
        edges(10);
        shut_down("first stop");

        // constant bits while rst is high give no ovl
        forcing = 1'b1;
        force_bits(1'b1, RUN_LIMIT + 8);
        expect_true(ovl === 1'b0, "ovl stays low on equal bits while rst is high");
        forcing = 1'b0;

        // second start at a negative input, then asynchronous reset mid-run
        u = -0.5;
        start_up("second start");
        measure_mean();
        @(posedge clk);
        #(PERIOD / 8);
        arst_n = 1'b0;
        #1;
        expect_true({en, rst, dout, dvalid, ovl} === 5'b0, "arst_n clears every output at once");
        edges(3);
        expect_true({en, rst, dout, dvalid, ovl} === 5'b0, "outputs stay low while arst_n is low");

        // release with enable still high: en after the third rising edge, rst
        // 16 cycles later
        @(posedge clk);
        #(PERIOD / 4);
        arst_n = 1'b1;
        edges(SYNC_EDGES - 1);
        next_fall();
        expect_true(en === 1'b0 && rst === 1'b1, "after reset: rst high, en low in the synchroniser");
        next_edge();
        next_fall();
        expect_true(en === 1'b1 && rst === 1'b1, "after reset: en rises after the third rising edge");
        edges(RESET_HOLD - 1);
        next_fall();
        expect_true(rst === 1'b1, "after reset: rst held");
        next_edge();
        next_fall();
        expect_true(rst === 1'b0, "after reset: rst falls 16 cycles after en rises");
        next_edge();
        expect_true(dvalid === 1'b0, "after reset: dvalid low one rising edge after rst falls");
        next_edge();
        expect_true(dvalid === 1'b1, "after reset: dvalid rises 2 rising edges after rst falls");
        edges(20);
        shut_down("last stop");
        edges(4);

        monitoring = 1'b0;
        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // A run that stops early prints no result, which the run script rejects
    initial begin
        #(PERIOD * 4000);
        $display("fail: time limit reached");
        $fatal(1);
    end

endmodule
