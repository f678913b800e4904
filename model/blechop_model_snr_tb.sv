//------------------------------------------------------------------------------
// blechop_model_snr_tb.sv   model driven by the second-order modulator
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

// The sine has exactly CYCLES periods in the RECORD clocks that are written,
// after SETTLE clocks that let the modulator and the integrator settle. Each
// line of the output file is one clock's mean output (V).

module blechop_model_snr_tb #(
    parameter real    I_UNIT    = 30e-6,
    parameter real    R_FB      = 20e3,
    parameter real    C_FB      = 40e-12,
    parameter real    T_HOLD    = 20e-9,
    parameter real    T_EXCESS  = 27e-9,
    parameter real    V_OFFSET  = 0.0,
    parameter real    V_RIPPLE  = 0.0,
    parameter real    V_NOISE   = 0.0,
    parameter real    V_KICK    = 0.0,
    parameter real    T_KICK    = 20e-9,
    parameter integer SEED      = 1,
    parameter integer RECORD    = 524288,
    parameter integer SETTLE    = 1024,
    parameter integer CYCLES    = 79,
    parameter real    AMPLITUDE = 0.5,      // of the unit code
    parameter real    PERIOD    = 156.25    // ns
);

    localparam real PI = 3.14159265358979323846;

    logic   clk, chop_en, up, dn, unstable;
    real    u, vout;
    integer clock, file;
    string  path;

    blechop_sdm2 modulator (
        .clk(clk), .u(u), .up(up), .dn(dn), .unstable(unstable)
    );

    blechop_model #(
        .I_UNIT(I_UNIT), .R_FB(R_FB), .C_FB(C_FB), .T_HOLD(T_HOLD),
        .T_EXCESS(T_EXCESS), .V_OFFSET(V_OFFSET), .V_RIPPLE(V_RIPPLE),
        .V_NOISE(V_NOISE), .V_KICK(V_KICK), .T_KICK(T_KICK), .SEED(SEED)
    ) model (
        .clk(clk), .up(up), .dn(dn), .chop_en(chop_en), .vout(vout)
    );

    initial begin
        if (!$value$plusargs("out=%s", path))
            path = "snr.txt";
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
        clk     = 1'b0;
        chop_en = 1'b1;
        u       = 0.0;
        clock   = 0;
        #(PERIOD / 2);
        repeat (SETTLE + RECORD + 1) begin
            u   = AMPLITUDE * $sin(2.0 * PI * CYCLES * (clock - SETTLE) / RECORD);
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            if (model.mean_count > SETTLE)
                $fdisplay(file, "%.12e", model.clock_mean);
            #(PERIOD / 2);
            clock = clock + 1;
        end
        $fclose(file);
        if (unstable)
            $fatal(1, "the modulator's integrators left +-%g", modulator.LIMIT);
        $finish;
    end

endmodule
