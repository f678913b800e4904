//------------------------------------------------------------------------------
// blechop_ctrl_cosim.sv   controller wrapper for the ngspice co-simulation
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

// The adc_bridge reads an input between its two thresholds as unknown, and a
// clock passing 0, x, 1 makes two rising edges in Verilog. Each input holds
// its last known level while the bridge reads unknown, as the input stage of
// a real flip-flop switches once.
module blechop_ctrl_cosim (
    input  logic clk_pin,
    input  logic rst_n_pin,
    input  logic tm_en_pin,
    input  logic up_in_pin,
    input  logic dn_in_pin,
    input  logic chop_in_pin,
    output logic up,
    output logic dn,
    output logic chop_en,
    output logic chop_sel,
    output logic strobe,
    output logic tm_done
);

    logic clk, rst_n, tm_en, up_in, dn_in, chop_in;

    // last known levels
    always_latch if (!$isunknown(clk_pin))      clk     <= clk_pin;
    always_latch if (!$isunknown(rst_n_pin))    rst_n   <= rst_n_pin;
    always_latch if (!$isunknown(tm_en_pin))    tm_en   <= tm_en_pin;
    always_latch if (!$isunknown(up_in_pin))    up_in   <= up_in_pin;
    always_latch if (!$isunknown(dn_in_pin))    dn_in   <= dn_in_pin;
    always_latch if (!$isunknown(chop_in_pin))  chop_in <= chop_in_pin;

    blechop_ctrl controller (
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

endmodule
