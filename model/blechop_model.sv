//------------------------------------------------------------------------------
// blechop_model.sv   real-number model of the reconstruction stage
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Each half obeys C dv/dt = -v/R + I*code. The differential output v is
// solved exactly over each clock: it decays with tau = R*C while HOLD is high
// and tends to 2*I*R*code for the rest of the clock. The transistors settle
// each clock's charge T_EXCESS later than these equations, so the output is
// the ideal waveform delayed by T_EXCESS, plus offset, chop ripple and noise,
// each of the last three constant over a clock.
//
// Each switch of the DAC current also kicks the output the wrong way before
// the amplifier answers, because the current passes through the feedback
// capacitance into the load. A switch at time 0 adds
// -V_KICK * code * (x/T_KICK) * exp(1 - x/T_KICK) at time x, which peaks at
// V_KICK per unit code T_KICK after the switch. The current stops at the
// rising edge and starts as HOLD falls, and the kick is not delayed by
// T_EXCESS. V_KICK = 0 leaves it out.
//
// The DAC latch is transparent while HOLD is high, so a clock conducts the
// code present on UP and DN as HOLD falls, T_HOLD after its rising edge. A
// code driven a few ns after an edge therefore belongs to the clock that this
// edge starts.
//
// clock_mean is the exact time average of vout over the clock that ended at
// the last rising edge of clk, mean_code and mean_chop (+1 or -1, 0 with
// chopping off) are that clock's code and ripple sign, and mean_count counts
// those clocks. vout is exact at each instant that it is refreshed (every
// REFRESH ns and at every clock edge).

module blechop_model #(
    parameter real    I_UNIT    = 30e-6,    // DAC unit current (A)
    parameter real    R_FB      = 20e3,     // feedback resistance, each side (Ohm)
    parameter real    C_FB      = 40e-12,   // feedback capacitance, each side (F)
    parameter real    T_HOLD    = 20e-9,    // hold width after each rising CLK edge (s)
    parameter real    T_EXCESS  = 27e-9,    // excess delay of DAC and amplifier (s)
    parameter real    V_OFFSET  = 0.0,      // residual differential offset (V)
    parameter real    V_RIPPLE  = 0.0,      // chop ripple, peak, alternating each clock with chopping on (V)
    parameter real    V_NOISE   = 0.0,      // white output noise, in-band rms 20 Hz to 20 kHz (V)
    parameter real    V_KICK    = 0.0,      // wrong-way kick, peak per unit code at each current switch (V)
    parameter real    T_KICK    = 20e-9,    // time from the switch to the kick's peak (s)
    parameter integer SEED      = 1
) (
    input  logic clk, up, dn, chop_en,
    output real  vout                        // OUTP - OUTN (V)
);

    localparam real TAU       = R_FB * C_FB;
    localparam real V_FULL    = 2.0 * I_UNIT * R_FB;   // conducting target at code +1
    localparam real BAND      = 19980.0;               // 20 Hz to 20 kHz
    localparam real PERIOD    = 156.25e-9;             // for the first clock's noise
    localparam real REFRESH   = 20.0;                  // ns
    localparam real PI        = 3.14159265358979323846;
    localparam real E         = 2.71828182845904523536;

    // the clock now running: edge time, start state, target, extras
    real    edge_now,  start_now,  target_now;
    // the clock before it
    real    edge_last, start_last, target_last, period_last;
    real    extra_now;
    // kick (p + q*x)*exp(-x/T_KICK), x from the edge and from the end of the hold
    real    kick_p_edge, kick_q_edge, kick_p_latch, kick_q_latch;
    logic   latched;
    integer code_now, chop_now;
    integer clocks;
    integer seed;
    logic   chop_phase;

    real    clock_mean;
    integer mean_code, mean_chop, mean_count;

    //--------------------------------------------------------------------------
    // Ideal clock waveform
    //--------------------------------------------------------------------------

    // value s seconds after the clock's edge
    function automatic real clock_value(input real start, input real target, input real s);
        if (s <= T_HOLD)
            return start * $exp(-s / TAU);
        return target + (start * $exp(-T_HOLD / TAU) - target) * $exp(-(s - T_HOLD) / TAU);
    endfunction

    // integral of clock_value from the edge to s
    function automatic real clock_area(input real start, input real target, input real s);
        real held;
        if (s <= T_HOLD)
            return start * TAU * (1.0 - $exp(-s / TAU));
        held = start * $exp(-T_HOLD / TAU);
        return start * TAU * (1.0 - $exp(-T_HOLD / TAU)) + target * (s - T_HOLD)
             + (held - target) * TAU * (1.0 - $exp(-(s - T_HOLD) / TAU));
    endfunction

    // delayed ideal output at time t; zero before the first edge
    function automatic real delayed_value(input real t);
        real shifted;
        shifted = t - T_EXCESS;
        if (clocks > 0 && shifted >= edge_now)
            return clock_value(start_now, target_now, shifted - edge_now);
        if (clocks > 1 && shifted >= edge_last)
            return clock_value(start_last, target_last, shifted - edge_last);
        return 0.0;
    endfunction

    function automatic real kick_at(input real p, input real q, input real x);
        return (p + q * x) * $exp(-x / T_KICK);
    endfunction

    // integral of kick_at from 0 to x
    function automatic real kick_integral(input real p, input real q, input real x);
        real decay;
        decay = $exp(-x / T_KICK);
        return p * T_KICK * (1.0 - decay) + q * T_KICK * (T_KICK * (1.0 - decay) - x * decay);
    endfunction

    // kick at time t of the clock now running
    function automatic real kick_value(input real t);
        if (V_KICK == 0.0 || clocks == 0)
            return 0.0;
        if (latched)
            return kick_at(kick_p_latch, kick_q_latch, t - edge_now - T_HOLD);
        return kick_at(kick_p_edge, kick_q_edge, t - edge_now);
    endfunction

    // integral of the kick over the clock now running, which lasts period
    function automatic real kick_area(input real period);
        return kick_integral(kick_p_edge, kick_q_edge, T_HOLD)
             + kick_integral(kick_p_latch, kick_q_latch, period - T_HOLD);
    endfunction

    //--------------------------------------------------------------------------
    // Per-clock extras
    //--------------------------------------------------------------------------

    function automatic real gaussian();
        real first, second;
        first  = (($random(seed) & 32'h7fff_ffff) + 1.0) / 2147483649.0;
        second = (($random(seed) & 32'h7fff_ffff) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    function automatic integer code_of(input logic up_bit, input logic dn_bit);
        if (up_bit === 1'b1 && dn_bit === 1'b0)
            return 1;
        if (dn_bit === 1'b1 && up_bit === 1'b0)
            return -1;
        return 0;
    endfunction

    //--------------------------------------------------------------------------
    // Clock edge
    //--------------------------------------------------------------------------

    initial begin
        if (T_EXCESS < 0.0 || T_HOLD <= 0.0 || TAU <= 0.0 || T_KICK <= 0.0)
            $fatal(1, "blechop_model: T_EXCESS must not be negative, T_HOLD, T_KICK and R_FB*C_FB must be positive");
        seed        = SEED;
        clocks      = 0;
        mean_count  = 0;
        mean_code   = 0;
        mean_chop   = 0;
        code_now    = 0;
        chop_now    = 0;
        clock_mean  = V_OFFSET;
        chop_phase  = 1'b0;
        extra_now   = V_OFFSET;
        edge_now    = 0.0;
        start_now   = 0.0;
        target_now  = 0.0;
        edge_last   = 0.0;
        start_last  = 0.0;
        target_last = 0.0;
        period_last = PERIOD;
        kick_p_edge  = 0.0;
        kick_q_edge  = 0.0;
        kick_p_latch = 0.0;
        kick_q_latch = 0.0;
        latched      = 1'b0;
        vout        = V_OFFSET;
    end

    always @(posedge clk) begin : clock_edge
        real now, period, area, ripple, sigma;
        now = $realtime * 1e-9;

        // mean of the clock that just ended, from the delayed waveform
        if (clocks > 0) begin
            period = now - edge_now;
            if (period <= T_EXCESS || period <= T_HOLD)
                $fatal(1, "blechop_model: clock period %g s is not longer than T_EXCESS and T_HOLD", period);
            area = clock_area(start_now, target_now, period - T_EXCESS);
            if (clocks > 1)
                area = area + clock_area(start_last, target_last, period_last)
                            - clock_area(start_last, target_last, period_last - T_EXCESS);
            clock_mean  = (area + kick_area(period)) / period + extra_now;
            mean_code   = code_now;
            mean_chop   = chop_now;
            mean_count  = mean_count + 1;

            edge_last   = edge_now;
            start_last  = start_now;
            target_last = target_now;
            period_last = period;
            start_now   = clock_value(start_last, target_last, period);
        end

        // the current of the clock that ended stops
        kick_p_edge = 0.0;
        kick_q_edge = 0.0;
        if (clocks > 0) begin
            kick_p_edge = kick_at(kick_p_latch, kick_q_latch, period_last - T_HOLD);
            kick_q_edge = kick_q_latch * $exp(-(period_last - T_HOLD) / T_KICK);
        end
        kick_q_edge = kick_q_edge + V_KICK * code_now * E / T_KICK;
        latched     = 1'b0;

        // the code is latched as HOLD falls
        edge_now   = now;
        code_now   = 0;
        target_now = 0.0;
        clocks     = clocks + 1;

        chop_now = 0;
        if (chop_en === 1'b1) begin
            chop_phase = ~chop_phase;
            chop_now   = chop_phase ? 1 : -1;
        end
        ripple    = V_RIPPLE * chop_now;
        sigma     = V_NOISE * $sqrt(1.0 / (period_last * 2.0 * BAND));
        extra_now = V_OFFSET + ripple + sigma * gaussian();
        vout      = delayed_value(now) + kick_value(now) + extra_now;
    end

    // Nothing reads target_now before the hold ends, since the delayed
    // waveform reaches this clock's conduction only after T_HOLD.
    always @(posedge clk) begin : code_latch
        #(T_HOLD * 1e9);
        code_now   = code_of(up, dn);
        target_now = V_FULL * code_now;
        kick_p_latch = kick_at(kick_p_edge, kick_q_edge, T_HOLD);
        kick_q_latch = kick_q_edge * $exp(-T_HOLD / T_KICK) - V_KICK * code_now * E / T_KICK;
        latched      = 1'b1;
    end

    always #(REFRESH) vout = delayed_value($realtime * 1e-9) + kick_value($realtime * 1e-9) + extra_now;

endmodule
