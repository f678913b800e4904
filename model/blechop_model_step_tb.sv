//------------------------------------------------------------------------------
// blechop_model_step_tb.sv   model step, code 0 then +1
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

// The drive matches the transistor step run: the first rising edge at FIRST,
// UP and DN both high up to the first edge, chopping sampled from the third
// edge, code +1 from edge ZERO_CLOCKS. COPIES models are run side by side with
// T_EXCESS, T_EXCESS + EXCESS_STEP and so on, for the delay fit. Each line of
// the output file is: clock, copy, code, ripple sign, clock mean (V).

module blechop_model_step_tb #(
    parameter real    I_UNIT      = 30e-6,
    parameter real    R_FB        = 20e3,
    parameter real    C_FB        = 40e-12,
    parameter real    T_HOLD      = 20e-9,
    parameter real    T_EXCESS    = 27e-9,
    parameter real    V_OFFSET    = 0.0,
    parameter real    V_RIPPLE    = 0.0,
    parameter real    V_NOISE     = 0.0,
    parameter integer SEED        = 1,
    parameter integer ZERO_CLOCKS = 16,
    parameter integer PLUS_CLOCKS = 32,
    parameter integer COPIES      = 1,
    parameter real    EXCESS_STEP = 1e-9,
    parameter real    FIRST       = 40.5,      // ns, middle of the source's 1 ns edge
    parameter real    PERIOD      = 156.25     // ns
);

    logic   clk, up, dn, chop_en;
    integer clock, file;
    string  path;

    initial begin
        if (!$value$plusargs("out=%s", path))
            path = "step.txt";
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
    end

    // drive
    initial begin
        clk     = 1'b0;
        up      = 1'b1;
        dn      = 1'b1;
        chop_en = 1'b0;
        clock   = 0;
        #(FIRST);
        repeat (ZERO_CLOCKS + PLUS_CLOCKS + 1) begin
            clk = 1'b1;
            #3;
            if (clock == 0) begin
                up = 1'b0;
                dn = 1'b0;
            end
            if (clock == 1)
                chop_en = 1'b1;
            if (clock == ZERO_CLOCKS - 1)
                up = 1'b1;
            #(PERIOD / 2 - 3);
            clk = 1'b0;
            #(PERIOD / 2);
            clock = clock + 1;
        end
        $fclose(file);
        $finish;
    end

    // models, one per delay
    for (genvar copy = 0; copy < COPIES; copy++) begin : grid
        real vout;
        blechop_model #(
            .I_UNIT(I_UNIT), .R_FB(R_FB), .C_FB(C_FB), .T_HOLD(T_HOLD),
            .T_EXCESS(T_EXCESS + copy * EXCESS_STEP), .V_OFFSET(V_OFFSET),
            .V_RIPPLE(V_RIPPLE), .V_NOISE(V_NOISE), .SEED(SEED)
        ) model (
            .clk(clk), .up(up), .dn(dn), .chop_en(chop_en), .vout(vout)
        );

        // mean_count - 1 is the clock that ended at the last edge
        always @(negedge clk)
            if (model.mean_count > 0)
                $fdisplay(file, "%0d %0d %0d %0d %.12e", model.mean_count - 1, copy,
                          model.mean_code, model.mean_chop, model.clock_mean);
    end

endmodule
