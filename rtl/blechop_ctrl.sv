//------------------------------------------------------------------------------
// blechop_ctrl.sv   code register and test-mode sequencer
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module blechop_ctrl #(
    parameter int HOLD_CLOCKS = 32
) (
    input  logic clk,
    input  logic rst_n,
    input  logic tm_en,
    input  logic up_in,
    input  logic dn_in,
    input  logic chop_in,
    output logic up,
    output logic dn,
    output logic chop_en,
    output logic chop_sel,
    output logic strobe,
    output logic tm_done
);

    localparam int SEGMENTS   = 8;
    localparam int CLOCK_BITS = $clog2(HOLD_CLOCKS);

    // test sequence, one code a segment: 0 +1 0 -1 chopping off, then on
    localparam logic [1:0] CODE_ZERO  = 2'd0;
    localparam logic [1:0] CODE_PLUS  = 2'd1;
    localparam logic [1:0] CODE_MINUS = 2'd3;

    logic [1:0]            tm_sync;
    logic                  test_mode;
    logic [CLOCK_BITS-1:0] clock_count;
    logic [2:0]            segment;
    logic                  last_clock;
    logic                  finished;
    logic [1:0]            code;

    // tm_en comes from the tester, asynchronous to clk
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) tm_sync <= 2'b00;
        else        tm_sync <= {tm_sync[0], tm_en};

    assign test_mode  = tm_sync[1];
    assign last_clock = (clock_count == CLOCK_BITS'(HOLD_CLOCKS - 1));
    assign code       = segment[1:0];

    // sequencer
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            clock_count <= '0;
            segment     <= '0;
            finished    <= 1'b0;
        end else if (!test_mode) begin
            clock_count <= '0;
            segment     <= '0;
            finished    <= 1'b0;
        end else if (!finished) begin
            clock_count <= last_clock ? '0 : clock_count + 1'b1;
            if (last_clock) begin
                segment  <= segment + 1'b1;
                finished <= (segment == 3'(SEGMENTS - 1));
            end
        end

    // output register
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            up       <= 1'b0;
            dn       <= 1'b0;
            chop_en  <= 1'b0;
            chop_sel <= 1'b0;
            strobe   <= 1'b0;
            tm_done  <= 1'b0;
        end else if (!test_mode) begin
            up       <= up_in;
            dn       <= dn_in;
            chop_en  <= chop_in;
            chop_sel <= 1'b0;
            strobe   <= 1'b0;
            tm_done  <= 1'b0;
        end else if (finished) begin
            up       <= 1'b0;
            dn       <= 1'b0;
            chop_en  <= 1'b1;
            chop_sel <= 1'b0;
            strobe   <= 1'b0;
            tm_done  <= 1'b1;
        end else begin
            up       <= (code == CODE_PLUS);
            dn       <= (code == CODE_MINUS);
            chop_en  <= segment[2];
            chop_sel <= 1'b0;
            strobe   <= last_clock;
            tm_done  <= 1'b0;
        end

endmodule
