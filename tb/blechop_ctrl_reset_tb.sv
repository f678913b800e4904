//------------------------------------------------------------------------------
// blechop_ctrl_reset_tb.sv   unknown outputs of the controller after reset
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module blechop_ctrl_reset_tb;

    localparam real PERIOD_NS   = 156.25;
    localparam int  HOLD_CLOCKS = 32;
    localparam int  SEGMENTS    = 8;
    localparam int  MESSAGES    = 20;

    logic clk     = 1'b0;
    logic rst_n   = 1'bx;
    logic tm_en   = 1'bx;
    logic up_in   = 1'bx;
    logic dn_in   = 1'bx;
    logic chop_in = 1'bx;
    logic up, dn, chop_en, chop_sel, strobe, tm_done;

    logic        checking = 1'b0;
    int          unknown_outputs = 0;
    int          samples = 0;
    logic [15:0] lfsr = 16'h1d2b;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    blechop_ctrl #(
        .HOLD_CLOCKS (HOLD_CLOCKS)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .tm_en    (tm_en),
        .up_in    (up_in),
        .dn_in    (dn_in),
        .chop_in  (chop_in),
        .up       (up),
        .dn       (dn),
        .chop_en  (chop_en),
        .chop_sel (chop_sel),
        .strobe   (strobe),
        .tm_done  (tm_done)
    );

    //--------------------------------------------------------------------------
    // Unknown output bits, twice a clock
    //--------------------------------------------------------------------------

    task automatic sample(input string where);
        logic [5:0] outputs;
        outputs = {up, dn, chop_en, chop_sel, strobe, tm_done};
        samples++;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                unknown_outputs++;
                if (unknown_outputs <= MESSAGES)
                    $display("UNKNOWN %0.1f ns %s: {up dn chop_en chop_sel strobe tm_done} = %b",
                             $realtime, where, outputs);
            end
    endtask

    // just after each rising edge and mid-clock
    always @(posedge clk) if (checking) #1 sample("after the rising edge");
    always @(negedge clk) if (checking) sample("mid-clock");

    //--------------------------------------------------------------------------
    // Stimulus
    //--------------------------------------------------------------------------

    task automatic unknown_inputs();
        {tm_en, up_in, dn_in, chop_in} = 4'bxxxx;
    endtask

    task automatic random_inputs();
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        {up_in, dn_in, chop_in} = lfsr[2:0];
    endtask

    task automatic clocks(input int count, input logic scramble);
        repeat (count) begin
            @(negedge clk);
            if (scramble) random_inputs();
        end
    endtask

    // reset with every input unknown, inputs driven one clock before release
    task automatic reset_with_unknown_inputs(input logic tm_level);
        rst_n = 1'b0;
        unknown_inputs();
        #1 checking = 1'b1;
        clocks(3, 1'b0);
        {tm_en, up_in, dn_in, chop_in} = {tm_level, 3'b000};
        clocks(1, 1'b0);
        rst_n = 1'b1;
    endtask

    initial begin
        // Reset is applied before the first clock edge. Edges with rst_n unknown
        // would load known values through the simulator's optimistic if and
        // hide a register that reset misses.
        #10;
        reset_with_unknown_inputs(1'b0);

        // normal mode
        clocks(24, 1'b1);

        // test mode, whole sequence and tm_done
        tm_en = 1'b1;
        clocks(HOLD_CLOCKS * SEGMENTS + 16, 1'b1);
        tm_en = 1'b0;
        clocks(8, 1'b1);

        // reset in the middle of the sequence, test mode kept
        tm_en = 1'b1;
        clocks(3 * HOLD_CLOCKS + 5, 1'b1);
        @(posedge clk);
        #20 reset_with_unknown_inputs(1'b1);
        clocks(HOLD_CLOCKS * SEGMENTS + 16, 1'b1);
        tm_en = 1'b0;
        clocks(8, 1'b1);

        if (samples < 2 * (HOLD_CLOCKS * SEGMENTS * 2)) begin
            $display("ERROR only %0d samples taken", samples);
            $fatal(1);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
