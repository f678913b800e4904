//------------------------------------------------------------------------------
// blechop_model_step_tb.sv   model step, code 0 then +1, then a code segment
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

// The drive matches the transistor step run: the first rising edge at FIRST,
// UP and DN both high up to the first edge, chopping sampled from the third
// edge, and every code driven SKEW after the edge of its own clock. Code 0
// runs for ZERO_CLOCKS, +1 for PLUS_CLOCKS, and then the codes of the file
// named by +segment=, one a line, if it is given. COPIES models are run side
// by side with T_EXCESS, T_EXCESS + EXCESS_STEP and so on, for the delay fit.
// Each line of the output file is: clock, copy, code, ripple sign, clock mean.

module blechop_model_step_tb #(
    parameter real    I_UNIT      = 30e-6,
    parameter real    R_FB        = 20e3,
    parameter real    C_FB        = 40e-12,
    parameter real    T_HOLD      = 20e-9,
    parameter real    T_EXCESS    = 27e-9,
    parameter real    V_OFFSET    = 0.0,
    parameter real    V_RIPPLE    = 0.0,
    parameter real    V_NOISE     = 0.0,
    parameter real    V_KICK      = 0.0,
    parameter real    T_KICK      = 20e-9,
    parameter integer SEED        = 1,
    parameter integer ZERO_CLOCKS = 16,
    parameter integer PLUS_CLOCKS = 32,
    parameter integer COPIES      = 1,
    parameter real    EXCESS_STEP = 1e-9,
    parameter real    FIRST       = 40.5,      // ns, middle of the source's 1 ns edge
    parameter real    SKEW        = 3.0,       // ns, code source after its edge
    parameter real    PERIOD      = 156.25     // ns
);

    logic   clk, up, dn, chop_en;
    integer clock, file, clocks;
    integer codes [$];
    string  path, segment;

    // step codes, then the segment's
    initial begin : codes_of_the_drive
        integer source, code, count;
        string  line;
        for (integer step = 0; step < ZERO_CLOCKS + PLUS_CLOCKS; step++)
            codes.push_back((step < ZERO_CLOCKS) ? 0 : 1);
        if ($value$plusargs("segment=%s", segment)) begin
            source = $fopen(segment, "r");
            if (source == 0)
                $fatal(1, "cannot read %s", segment);
            while ($fgets(line, source)) begin
                if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                    continue;
                count = $sscanf(line, "%d", code);
                if (count != 1 || code < -1 || code > 1)
                    $fatal(1, "%s: not a code: %s", segment, line);
                codes.push_back(code);
            end
            $fclose(source);
        end
        clocks = codes.size();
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
        repeat (clocks + 1) begin
            clk = 1'b1;
            #(SKEW);
            if (clock < clocks) begin
                up = (codes[clock] == 1);
                dn = (codes[clock] == -1);
            end
            if (clock == 1)
                chop_en = 1'b1;
            #(PERIOD / 2 - SKEW);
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
            .V_RIPPLE(V_RIPPLE), .V_NOISE(V_NOISE), .V_KICK(V_KICK), .T_KICK(T_KICK), .SEED(SEED)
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
