=======================================
blechop_ctrl test-mode controller
=======================================

1. Description
==============

blechop_ctrl (rtl/blechop_ctrl.sv) drives the code and chop pins of
blechop from the 6.4 MHz clock of the IP. In normal operation it passes
up_in, dn_in and chop_in through one register to up, dn and chop_en. When
tm_en is asserted it runs a fixed test sequence of eight holds instead,
codes 0, +1, 0 and -1 first with chopping off and then with chopping on,
and asserts strobe on the last clock of each hold so that a tester can
sample OUTP - OUTN. Every output is a register output, cleared by the
asynchronous reset.

2. Ports
========

The controller has the ports listed below. Every register is clocked on
the rising edge of clk.

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
clk        input      6.4 MHz clock, the CLK of the IP
rst_n      input      asynchronous reset, active low; clears every output
tm_en      input      test mode; asynchronous, synchronised by two flip-flops
up_in      input      code +1 in normal mode
dn_in      input      code -1 in normal mode
chop_in    input      chopping on in normal mode
up         output     UP pin of the IP
dn         output     DN pin of the IP
chop_en    output     CHOP_EN pin of the IP
chop_sel   output     CHOP_SEL pin of the IP, always low
strobe     output     high on the last clock of each test hold
tm_done    output     high once the test sequence has ended, until tm_en falls
=========  =========  ==========================================================

The parameter HOLD_CLOCKS sets the length of one hold and is 32.

3. Normal mode
==============

While test mode is off, up, dn and chop_en follow up_in, dn_in and chop_in
with one clock of latency, and chop_sel, strobe and tm_done are low. Both
codes asserted together give code 0 at the IP.

4. Test mode
============

4.1 Sequence
------------

The table gives the test sequence. Clocks are counted in rising edges of
clk, with clock 0 the first edge at which tm_en is sampled high. The
outputs listed hold from the edge at the start of the range until the edge
after its end.

=========  =============  ====  ===  ===  =======  ===========  =======
Segment    Clocks         Code  up   dn   chop_en  strobe       tm_done
=========  =============  ====  ===  ===  =======  ===========  =======
0          2 to 33        0     0    0    0        clock 33     0
1          34 to 65       +1    1    0    0        clock 65     0
2          66 to 97       0     0    0    0        clock 97     0
3          98 to 129      -1    0    1    0        clock 129    0
4          130 to 161     0     0    0    1        clock 161    0
5          162 to 193     +1    1    0    1        clock 193    0
6          194 to 225     0     0    0    1        clock 225    0
7          226 to 257     -1    0    1    1        clock 257    0
done       258 onwards    0     0    0    1        low          1
=========  =============  ====  ===  ===  =======  ===========  =======

chop_sel stays low throughout. Each hold lasts 32 clocks (5 us), which is
6.3 time constants of the 200 kHz output pole, so the output has settled to
within 0.3 % of a step when strobe rises. strobe is high for exactly one
clock per segment, eight in all. The whole sequence takes 256 clocks
(40 us) after the two clocks of synchronisation.

4.2 Entry, exit and restart
---------------------------

The timing of test mode is summarised below.

===========================================  ===================================================
Event                                        Response
===========================================  ===================================================
tm_en sampled high at clock 0                outputs follow normal mode through clock 1; segment 0 from clock 2
last segment ends (clock 257)                tm_done rises at clock 258, code 0, chop_en high
tm_en sampled low at clock F                 test outputs hold through clock F + 1; normal mode from clock F + 2
tm_en low at one or more sampled edges       the sequence restarts at segment 0 when tm_en returns
rst_n low                                    every output low at once; the sequence restarts
===========================================  ===================================================

Note that a low pulse of tm_en shorter than one clock period may fall
between two edges and then has no effect.

5. Verification
===============

Two Icarus testbenches check the controller (`make logic`, or the logic
bench of signoff/blechop.toml). tb/blechop_ctrl_tb.sv drives the real-number
model blechop_model from the controller. It compares every output on every
clock with a reference, checks the order, length, chop state and strobe of
the eight segments from the outputs alone, and checks entry, exit and two
restarts (tm_en low for three clocks in segment 5 and for one clock in
segment 2). At each strobe the model output must lie within 3 % of the
step (31 mV) of the segment's code times 2 x 30 uA x 20 kOhm x
(1 - 20/156.25). It prints failures, the number of mismatches.

tb/blechop_ctrl_reset_tb.sv applies reset before the first clock edge with
every input unknown, drives the inputs one clock before reset is released,
and samples all six outputs twice a clock through normal mode, the whole
test sequence, and a second reset in the middle of the sequence. It prints
unknown_outputs, the number of output bits seen unknown or floating.

The following table lists the two rows.

===========  =======================  =====
Row          Figure                   Limit
===========  =======================  =====
logic_bench  logic.failures           0
logic_reset  logic.unknown_outputs    0
===========  =======================  =====

The planted fault tests/faults/logic_chop_bit_slip.patch takes chop_en from
the wrong bit of the segment count and must fail logic_bench.
