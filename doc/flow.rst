====================================
blechop_ctrl physical implementation
====================================

The test-mode controller blechop_ctrl (rtl/blechop_ctrl.sv) is built with
the stock OpenROAD-flow-scripts flow for ihp-sg13g2 from the kit's
sg13g2_stdcell library. Yosys reads the SystemVerilog through its slang
frontend. flow/config.mk holds the flow settings and flow/constraint.sdc the
timing constraints. ``make flow`` (flow/run_flow.sh) runs the flow in
build/flow, times the routed design at the slow and fast corners and prints
setup_slack_ns, hold_slack_ns and route_violations. The bench ``flow`` of
signoff/blechop.toml runs the same script and holds the three figures to the
rows flow_setup, flow_hold and flow_route.

1. Constraints
==============

The controller shares CLK with the DAC and clock generator. Its registered
codes must settle within 5 ns of the CLK edge at the port, clock tree
included, because the DAC takes them from CLK plus 5 ns on. The constraints
are listed below.

=====================  ===================================================
Item                   Constraint
=====================  ===================================================
clk                    156.25 ns (6.4 MHz), propagated after the tree
up_in, dn_in, chop_in  input delay 0.5 ns min, 10 ns max
rst_n                  as the data inputs (recovery and removal timed)
tm_en                  asynchronous, 10 ns max delay, no hold check
outputs                settled 5 ns after clk (output delay 151.25 ns max,
                       0 ns min), 20 fF load
input drive            sg13g2_buf_4
derate                 0.95 early, 1.05 late, cells and nets
=====================  ===================================================

2. Flow settings
================

The settings below follow the platform's known limits. The flow repairs
timing at both corners (CORNERS = slow fast), so hold is fixed at the fast
corner and setup at the slow one.

======================  ==================  =========================================
Setting                 Value               Reason
======================  ==================  =========================================
CORE_UTILIZATION        35 %                small die, room for repair buffers
CORE_MARGIN             17.5 um             platform power ring
HOLD_SLACK_MARGIN       0.1 ns              hold repaired past the derated check
CTS_CLUSTER_SIZE        8                   Liberty fanout limit of 8
CTS_BUF_DISTANCE        100 um              root buffered within the same limit
MAKE_TRACKS             0.48 um x, 0.42 um  tracks on the cells' pin grid
FASTROUTE_TCL           0.3 adjustment      detailed routing converges sooner
FILL_CELLS              fill_1, fill_2      no decap cells in the fill
NUM_CORES               2                   shared machine
======================  ==================  =========================================

3. Timing
=========

Each corner is timed in its own OpenROAD session (flow/timing.tcl) on the
routed database 6_final.odb, with that corner's Liberty, the committed SDC,
propagated clocks and parasitics extracted by OpenRCX with the platform's
rules. The rules hold one nominal corner, so resistance and capacitance are
scaled by 1.11 at the slow corner and 0.89 at the fast one. Every driver is
annotated and check_setup reports no unconstrained endpoint, or the script
prints no figure.

=======  ===========================  ==========  ==========
Corner   Liberty                      RC scale    Extraction
=======  ===========================  ==========  ==========
slow     1.08 V, 125 C                1.11        OpenRCX
fast     1.32 V, -40 C                0.89        OpenRCX
=======  ===========================  ==========  ==========

4. Results
==========

The table gives the figures of one run of ``make flow``, repeated with the
same figures by ``signoff sim signoff/blechop.toml flow --corner tt --out
build/flow_sim``. Slack includes the 5 % derate.

============================  ==============  =======================
Figure                        Value           Source
============================  ==============  =======================
standard cells                83              6_report.json
flip-flops                    16              6_report.json
clock buffers                 5               6_report.json
cell area                     1400.7 um2      6_report.json
core area                     3429.2 um2      60.5 um x 56.7 um
die area                      9169.0 um2      95.8 um x 95.8 um
utilisation                   40.8 %          6_report.json
setup slack, slow             4.165 ns        timing/slow.rpt
setup slack, fast             4.663 ns        timing/fast.rpt
hold slack, slow              0.297 ns        timing/slow.rpt
hold slack, fast              0.125 ns        timing/fast.rpt
route violations              0               5_route_drc.rpt
CPU time                      68 s            whole script, 58 s wall
============================  ==============  =======================

The worst setup path at both corners is an output register to its port
against the 5 ns settling bound: the clock arrives 0.35 ns after CLK at the
slow corner and up settles 0.83 ns after CLK. The worst hold path is the
synchroniser's register pair at the fast corner. The flow's own final report
gives 4.178 ns setup and 0.124 ns hold, within 15 ps of the timing above.
Detailed routing ends with no violation after four iterations. chop_sel is a
constant 0 in the RTL, so it is driven by a tie cell and the design has 16
flip-flops rather than 17.

5. Layout
=========

The routed block is shown below. ``make flow-plot`` draws it from the
flow's GDS with KLayout's Python (flow/plot_flow.py).

.. image:: plots/blechop_ctrl_layout.png
   :width: 60 %
