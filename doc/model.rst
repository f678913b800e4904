=============
blechop_model
=============

blechop_model (model/blechop_model.sv) is the real-number model of blechop
for Icarus (``iverilog -g2012``). It takes the code at each rising CLK edge
and gives the differential output OUTP - OUTN as a real. Its parameters
come from block runs and from a short transistor step at the same corner,
which the model bench (model/model_bench.py) makes on every run.

1. Equations
============

Each half of the stage obeys C dv/dt = -v/R + I code, so the differential
output v has the time constant tau = R_FB C_FB and tends to
2 I_UNIT R_FB code. The code of clock k (+1 for UP alone, -1 for DN alone,
0 otherwise) is taken at its rising edge t_k. For T_HOLD after the edge the
DAC current is off and v decays, and for the rest of the clock it conducts:

* hold, 0 <= s <= T_HOLD: v(t_k + s) = v_k exp(-s/tau)
* conduction, s > T_HOLD: v(t_k + s) = u_k + (v_k exp(-T_HOLD/tau) - u_k) exp(-(s - T_HOLD)/tau),
  with u_k = 2 I_UNIT R_FB code_k

Both intervals are solved exactly at every edge, with no time step. The
output is this waveform delayed by T_EXCESS, plus V_OFFSET, the chop ripple
and the noise:

  vout(t) = v(t - T_EXCESS) + V_OFFSET + r_k + n_k

r_k is +V_RIPPLE or -V_RIPPLE, changing sign at every edge at which
CHOP_EN is high, and 0 on clocks with chopping off. n_k is a seeded
Gaussian (SEED) drawn at each edge with
sigma = V_NOISE sqrt(fs / (2 x 19980 Hz)), so that the clock means of a
long record hold V_NOISE rms over 20 Hz to 20 kHz. In periodic steady state
the mean output is R_FB times the mean current, 2 I_UNIT R_FB code
(1 - T_HOLD/T).

The mean of vout over each clock is the integral of the two exponentials,
also exact. The model sets it in ``clock_mean`` at the edge that ends the
clock, with the clock's code in ``mean_code``, its ripple sign in
``mean_chop`` and the count of finished clocks in ``mean_count``. vout itself
is exact at every instant that it is refreshed, which is every 20 ns and at
each edge. T_EXCESS must be shorter than the clock period.

2. Ports and parameters
=======================

The ports are listed below.

=========  =========  ==========================================
Port       Direction  Function
=========  =========  ==========================================
clk        input      bench clock, code taken at the rising edge
up, dn     input      code: up alone +1, dn alone -1, else 0
chop_en    input      chopping on, ripple alternates
vout       output     real, OUTP - OUTN in V
=========  =========  ==========================================

The parameters and the runs that give them at each corner are listed below.
Every run includes the corner's header and the cells of the configuration,
with blechop_core extracted.

========  ========  ===================  ==============================================================
Name      Default   Run                  Taken as
========  ========  ===================  ==============================================================
I_UNIT    30 uA     model_dac.sp         bias and DAC, summing nodes at VDD/2, latch written with
                                         codes +1 and -1 after a 40 us power-up, half the difference
                                         of the differential currents
R_FB      20 kOhm   model_fb.sp          .ac of blechop_fb at VDD/2, resistance at 10 Hz, both sides
C_FB      40 pF     model_fb.sp          from the pole, where the admittance's phase is 45 degrees
T_HOLD    20 ns     model_hold.sp        blechop_clkgen driving bias and DAC at code +1, HOLD width at
                                         VDD/2, mean of both chop directions
T_EXCESS  27 ns     model_step.sp        delay of the model (grid of 0 to 60 ns in 1 ns, refined by a
                                         parabola) that best fits the transistors' clock means from
                                         8 clocks before the step on, with gain, level and ripple free
V_OFFSET  0         model_step.sp        mean of the last 8 clocks of code 0, chopping on
V_RIPPLE  0         model_step.sp        alternating part of the transistors' clock means over the
                                         model's, last 16 clocks of +1
V_NOISE   0         benches/noise.sp     in-band noise of the noise row, code +1, worse chop state
SEED      1                              noise seed
========  ========  ===================  ==============================================================

The HOLD run uses the 10 fF node shunts of the clocked benches, which
lengthen HOLD by about 3 ns at tt against the clock generator without them
(design notes 6.1), so T_HOLD is the HOLD of the transistor step that the
model is compared with.

model_step.sp is the whole circuit clocked as in the function bench
(benches/clocked.inc, reltol 1e-3), 16 clocks of code 0 and then 32 of +1,
with chopping from the second clock. The model runs the same drive in
model/blechop_model_step_tb.sv. The step of either is the mean of the last
16 clocks of +1 less the mean of the last 8 clocks of code 0, and the
agreement is the difference of the model's step over the transistors'.

HOLD is taken with the DAC as its load. The clock generator alone, with
the 60 fF HOLD loads of its block bench, gave 20.5 ns at tt, and a model
with that width stood 1.98 % above the transistor step.

model_hold.sp also prints hold_charge_ns, the hold that the DAC's charge
shows: the clock period times one less the ratio of the clocked mean
current to the static current at code +1. It is a check and is not used.

3. SNR
======

model/blechop_sdm2.sv is a second-order modulator with two integrators and
a three-level quantizer (noise transfer (1 - z^-1)^2). In
model/blechop_model_snr_tb.sv it is driven by a sine of 0.5 of the unit
code with exactly 79 periods in 2^19 clocks (964.4 Hz), after 1024 clocks
of settling, and drives the model with every parameter of the corner. The
SNR is taken from the 2^19 clock means with a Hann window, over 20 Hz to
20 kHz, leaving out the three bins nearest DC and three bins either side
of the signal. The testbench fails if an integrator leaves +-8.

4. Results
==========

The parameters and figures of the model bench at each corner are given in
the datasheet (doc/datasheet.rst, section 10), from the CI run of commit
7b0a51d.
The SNR stretch row is missed at every corner. V_NOISE against a sine of
0.5 of the unit code sets it: with V_NOISE set to 0 and the other tt
parameters of the CI run of commit 008f3a4, the same record gave 97.67 dB.
The bench took 5.3 to 6.2 CPU minutes a corner in that run, of which the
transistor step took about 200 s, the two .noise states about 75 s, the
clocked HOLD run 35 to 45 s and the SNR record in Icarus about 25 s, and
5.3 CPU minutes a corner on average and 5.6 at most in the CI run of commit
4331dee.

5. Planted fault
================

tests/faults/dac_filter_slip.patch draws the gate of the DAC's PMOS
gate-line filter device XMRP on vgn, the NMOS line's replica node, where
vgp is meant. The PMOS line's filter corner then rises into the band, and
the noise row reads 33.6 to 51.8 uVrms against 16 uVrms (faults of the CI
run of commit 7b0a51d). The model bench on a patched copy of that commit
at tt (``signoff sim signoff/blechop.toml model --corner tt``) gives the
figures below, against the CI run's own at tt.

===========  ==========  ==========  =====
Figure       as drawn    with slip   Unit
===========  ==========  ==========  =====
V_NOISE      9.312       47.839      uVrms
SNR          90.97       77.75       dB
agreement    0.392       0.378       %
===========  ==========  ==========  =====
