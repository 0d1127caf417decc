// ---------------------------------------------------------------------------
// levelgate_ctrl.sv    Enable, reset sequence and output register
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module levelgate_ctrl (
    input  logic clk,
    input  logic arst_n,
    input  logic enable,
    input  logic bit_in,
    output logic en,
    output logic rst,
    output logic dout,
    output logic dvalid,
    output logic ovl
);

    localparam int RESET_CYCLES = 16;
    localparam int RUN_LIMIT    = 32;

    logic       enable_meta;
    logic       enable_sync;
    logic       en_state;
    logic       rst_state;
    logic [3:0] reset_count;
    logic       settled;
    logic [5:0] run_length;

    logic       rst_next;
    logic [3:0] reset_count_next;
    logic [5:0] run_length_next;

    // ------------------------------------------------------------------------
    // Enable synchroniser
    // ------------------------------------------------------------------------
    // Only enable_sync leaves the synchroniser. en_state is registered from
    // it on the same edge as rst_state, so rst can rise as en falls.
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            en_state    <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
            en_state    <= enable_sync;
        end
    end

    // ------------------------------------------------------------------------
    // Reset sequencer
    // ------------------------------------------------------------------------
    // The count starts on the edge after en_state rises, so rst_state falls
    // on the 16th edge after the one that raises en_state.
    always_comb begin
        rst_next         = rst_state;
        reset_count_next = reset_count;
        if (!enable_sync) begin
            rst_next         = 1'b1;
            reset_count_next = '0;
        end else if (en_state && rst_state) begin
            reset_count_next = reset_count + 4'd1;
            if (reset_count == 4'(RESET_CYCLES - 1))
                rst_next = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            rst_state   <= 1'b0;
            reset_count <= '0;
        end else begin
            rst_state   <= rst_next;
            reset_count <= reset_count_next;
        end
    end

    // ------------------------------------------------------------------------
    // en and rst launch
    // ------------------------------------------------------------------------
    // Both leave on the falling edge, half a period before the clk rising
    // edge at which the clock generator samples them. A rising-edge launch
    // races its reset flip-flops and can move dout next to a registering edge.
    always_ff @(negedge clk or negedge arst_n) begin
        if (!arst_n) begin
            en  <= 1'b0;
            rst <= 1'b0;
        end else begin
            en  <= en_state;
            rst <= rst_state;
        end
    end

    // ------------------------------------------------------------------------
    // Data valid
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            settled <= 1'b0;
            dvalid  <= 1'b0;
        end else if (rst_next) begin
            settled <= 1'b0;
            dvalid  <= 1'b0;
        end else begin
            settled <= !rst_state;
            dvalid  <= settled;
        end
    end

    // ------------------------------------------------------------------------
    // Output register and overload flag
    // ------------------------------------------------------------------------
    // run_length counts the equal bits that dout holds after this edge and
    // saturates at the limit. It is zero whenever rst_state is high.
    always_comb begin
        if (rst_next)
            run_length_next = '0;
        else if (run_length == '0 || bit_in != dout)
            run_length_next = 6'd1;
        else if (run_length == 6'(RUN_LIMIT))
            run_length_next = run_length;
        else
            run_length_next = run_length + 6'd1;
    end

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            dout       <= 1'b0;
            run_length <= '0;
            ovl        <= 1'b0;
        end else begin
            dout       <= bit_in;
            run_length <= run_length_next;
            ovl        <= (run_length_next == 6'(RUN_LIMIT));
        end
    end

endmodule
