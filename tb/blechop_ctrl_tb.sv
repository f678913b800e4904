//------------------------------------------------------------------------------
// blechop_ctrl_tb.sv   self-checking testbench of the controller and model
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module blechop_ctrl_tb;

    // clock and test sequence
    localparam real PERIOD_NS       = 156.25;
    localparam int  HOLD_CLOCKS     = 32;
    localparam int  SEGMENTS        = 8;
    localparam int  SYNC_STAGES     = 2;
    localparam int  SEQUENCE_CLOCKS = HOLD_CLOCKS * SEGMENTS;
    localparam int  DONE_CLOCKS     = 40;            // tm_done phase observed, long enough to settle
    localparam int  RECORDS         = SYNC_STAGES + SEQUENCE_CLOCKS + DONE_CLOCKS;
    localparam int  MESSAGES        = 20;            // mismatches printed in full

    // model at its nominal values
    localparam real I_UNIT = 30e-6;
    localparam real R_FB   = 20e3;
    localparam real C_FB   = 40e-12;
    localparam real T_HOLD = 20e-9;
    localparam real STEP_V = 2.0 * I_UNIT * R_FB * (1.0 - T_HOLD / (PERIOD_NS * 1e-9));

    // The strobe sample may differ from the settled mean by the residue of a
    // full step after 31 clocks (0.23 %) and, in a model that draws the hold
    // sawtooth, by half its 26 mV swing (1.3 %). 3 % of the step covers both and
    // still catches a missing hold factor (12.8 %), a halved step or a sign.
    localparam real TOLERANCE_V = 0.03 * STEP_V;

    logic clk     = 1'b0;
    logic rst_n   = 1'b0;
    logic tm_en   = 1'b0;
    logic up_in   = 1'b0;
    logic dn_in   = 1'b0;
    logic chop_in = 1'b0;
    logic up, dn, chop_en, chop_sel, strobe, tm_done;
    real  vout;

    int    failures = 0;
    int    strobes_checked = 0;
    string phase = "reset";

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

    blechop_model #(
        .I_UNIT (I_UNIT),
        .R_FB   (R_FB),
        .C_FB   (C_FB),
        .T_HOLD (T_HOLD)
    ) model (
        .clk     (clk),
        .up      (up),
        .dn      (dn),
        .chop_en (chop_en),
        .vout    (vout)
    );

    //--------------------------------------------------------------------------
    // Helpers
    //--------------------------------------------------------------------------

    function automatic int segment_code(input int segment);
        case (segment % 4)
            1:       return 1;
            3:       return -1;
            default: return 0;
        endcase
    endfunction

    function automatic int code_of(input logic up_bit, input logic dn_bit);
        if (up_bit === 1'b1 && dn_bit === 1'b0) return 1;
        if (up_bit === 1'b0 && dn_bit === 1'b1) return -1;
        if (up_bit === dn_bit && (up_bit === 1'b0 || up_bit === 1'b1)) return 0;
        return 99;
    endfunction

    function automatic real expected_vout(input int code);
        return code * STEP_V;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= MESSAGES)
            $display("FAIL %0.1f ns %s: %s", $realtime, phase, what);
    endtask

    task automatic check_vout(input int code, input string where);
        real error;
        error = vout - expected_vout(code);
        strobes_checked++;
        if (!(error < TOLERANCE_V && error > -TOLERANCE_V))
            fail($sformatf("%s: vout %.4f V, expected %.4f V for code %0d", where, vout,
                           expected_vout(code), code));
    endtask

    //--------------------------------------------------------------------------
    // Clock-by-clock reference
    //--------------------------------------------------------------------------

    // The controller is in test mode at an edge when tm_en was high SYNC_STAGES
    // edges before it; the sequence index counts the high samples since then.
    int   tm_run [0:SYNC_STAGES];
    int   index;
    int   segment;
    int   code;
    logic exp_up, exp_dn, exp_chop_en, exp_chop_sel, exp_strobe, exp_tm_done;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int stage = 0; stage <= SYNC_STAGES; stage++) tm_run[stage] = 0;
            {exp_up, exp_dn, exp_chop_en, exp_chop_sel, exp_strobe, exp_tm_done} = '0;
        end else begin
            for (int stage = SYNC_STAGES; stage > 0; stage--) tm_run[stage] = tm_run[stage - 1];
            tm_run[0] = tm_en ? tm_run[1] + 1 : 0;
            index     = tm_run[SYNC_STAGES] - 1;

            if (index < 0) begin
                {exp_up, exp_dn, exp_chop_en} = {up_in, dn_in, chop_in};
                {exp_chop_sel, exp_strobe, exp_tm_done} = '0;
            end else if (index >= SEQUENCE_CLOCKS) begin
                {exp_up, exp_dn, exp_chop_en, exp_chop_sel, exp_strobe, exp_tm_done} = 6'b001001;
            end else begin
                segment      = index / HOLD_CLOCKS;
                code         = segment_code(segment);
                exp_up       = (code == 1);
                exp_dn       = (code == -1);
                exp_chop_en  = (segment >= SEGMENTS / 2);
                exp_chop_sel = 1'b0;
                exp_strobe   = (index % HOLD_CLOCKS == HOLD_CLOCKS - 1);
                exp_tm_done  = 1'b0;
            end
        end

    // outputs against the reference, mid-clock
    always @(negedge clk) begin
        if (up       !== exp_up)       fail($sformatf("up %b, expected %b", up, exp_up));
        if (dn       !== exp_dn)       fail($sformatf("dn %b, expected %b", dn, exp_dn));
        if (chop_en  !== exp_chop_en)  fail($sformatf("chop_en %b, expected %b", chop_en, exp_chop_en));
        if (chop_sel !== exp_chop_sel) fail($sformatf("chop_sel %b, expected %b", chop_sel, exp_chop_sel));
        if (strobe   !== exp_strobe)   fail($sformatf("strobe %b, expected %b", strobe, exp_strobe));
        if (tm_done  !== exp_tm_done)  fail($sformatf("tm_done %b, expected %b", tm_done, exp_tm_done));
    end

    //--------------------------------------------------------------------------
    // Stimulus
    //--------------------------------------------------------------------------

    // normal-mode inputs, scrambled while the sequence runs to show they are ignored
    logic        scramble = 1'b0;
    logic [15:0] lfsr     = 16'hace1;

    always @(negedge clk)
        if (scramble) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            {up_in, dn_in, chop_in} = lfsr[2:0];
        end

    task automatic drive(input logic [2:0] inputs);
        @(negedge clk);
        {up_in, dn_in, chop_in} = inputs;
    endtask

    // held normal-mode code -1 with chopping on, unlike any test segment's start
    task automatic hold_entry_inputs();
        @(negedge clk);
        scramble = 1'b0;
        {up_in, dn_in, chop_in} = 3'b011;
    endtask

    //--------------------------------------------------------------------------
    // Sequence structure, from the outputs alone
    //--------------------------------------------------------------------------

    // Called at the negedge where tm_en rises. The clock SYNC_STAGES - 1 after it
    // must still pass the held inputs, and the sequence must start on the next.
    task automatic check_sequence();
        int   record_code [RECORDS];
        logic record_chop [RECORDS];
        logic record_strobe [RECORDS];
        logic record_done [RECORDS];
        int   start, run_end, strobe_count, strobed;

        for (int clock = 0; clock < RECORDS; clock++) begin
            @(negedge clk);
            record_code[clock]   = code_of(up, dn);
            record_chop[clock]   = chop_en;
            record_strobe[clock] = strobe;
            record_done[clock]   = tm_done;
            if (clock == SYNC_STAGES) scramble = 1'b1;
            if (strobe === 1'b1 && clock >= SYNC_STAGES) begin
                strobed = (clock - SYNC_STAGES) / HOLD_CLOCKS;
                check_vout(segment_code(strobed), $sformatf("strobe of segment %0d", strobed));
            end
        end

        // entry through the synchroniser
        if (record_code[SYNC_STAGES - 1] != -1 || record_chop[SYNC_STAGES - 1] !== 1'b1)
            fail("entry: test mode began before the synchroniser passed tm_en");

        // segments: order, length, chop state, strobe
        start = SYNC_STAGES;
        for (int seg = 0; seg < SEGMENTS; seg++) begin
            run_end = start;
            while (run_end < RECORDS && record_code[run_end] == record_code[start]
                   && record_chop[run_end] === record_chop[start] && record_done[run_end] !== 1'b1)
                run_end++;
            if (record_code[start] != segment_code(seg))
                fail($sformatf("segment %0d: code %0d, expected %0d", seg, record_code[start], segment_code(seg)));
            if (record_chop[start] !== (seg >= SEGMENTS / 2))
                fail($sformatf("segment %0d: chop_en %b", seg, record_chop[start]));
            if (run_end - start != HOLD_CLOCKS)
                fail($sformatf("segment %0d: %0d clocks, expected %0d", seg, run_end - start, HOLD_CLOCKS));
            strobe_count = 0;
            for (int clock = start; clock < run_end; clock++)
                if (record_strobe[clock] === 1'b1) strobe_count++;
            if (strobe_count != 1 || record_strobe[run_end - 1] !== 1'b1)
                fail($sformatf("segment %0d: %0d strobes, last clock strobe %b", seg, strobe_count,
                               record_strobe[run_end - 1]));
            if (run_end == start) run_end++;
            start = run_end;
        end

        // tm_done phase: from the clock after the last segment, code 0, chopping on
        if (start != SYNC_STAGES + SEQUENCE_CLOCKS)
            fail($sformatf("tm_done phase starts %0d clocks after entry, expected %0d",
                           start, SYNC_STAGES + SEQUENCE_CLOCKS));
        for (int clock = SYNC_STAGES + SEQUENCE_CLOCKS; clock < RECORDS; clock++)
            if (record_done[clock] !== 1'b1 || record_code[clock] != 0 || record_chop[clock] !== 1'b1
                || record_strobe[clock] !== 1'b0) begin
                fail($sformatf("tm_done phase, clock %0d: tm_done %b code %0d chop_en %b strobe %b",
                               clock - SYNC_STAGES - SEQUENCE_CLOCKS, record_done[clock],
                               record_code[clock], record_chop[clock], record_strobe[clock]));
                break;
            end
        for (int clock = 0; clock < SYNC_STAGES + SEQUENCE_CLOCKS; clock++)
            if (record_done[clock] !== 1'b0) begin
                fail($sformatf("tm_done high %0d clocks after entry, before the last segment", clock));
                break;
            end
        check_vout(0, "end of the tm_done phase");
    endtask

    // tm_en falls at this negedge: tm_done stays for SYNC_STAGES clocks, then normal mode
    task automatic check_exit();
        int done_clocks;
        done_clocks = 0;
        for (int clock = 0; clock < SYNC_STAGES + 4; clock++) begin
            @(negedge clk);
            if (tm_done === 1'b1) done_clocks++;
        end
        if (done_clocks != SYNC_STAGES)
            fail($sformatf("exit: tm_done high %0d clocks after tm_en fell, expected %0d",
                           done_clocks, SYNC_STAGES));
    endtask

    //--------------------------------------------------------------------------
    // Scenarios
    //--------------------------------------------------------------------------

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // normal mode: every input combination, in two orders
        phase = "normal";
        for (int value = 0; value < 8; value++) drive(value[2:0]);
        for (int value = 0; value < 8; value++) drive(3'((value * 5 + 3) % 8));
        for (int value = 7; value >= 0; value--) drive(value[2:0]);

        // entry and the whole sequence
        phase = "sequence";
        hold_entry_inputs();
        @(negedge clk);
        tm_en = 1'b1;
        check_sequence();

        // exit
        phase = "exit";
        tm_en = 1'b0;
        check_exit();
        scramble = 1'b0;
        phase = "normal after exit";
        for (int value = 0; value < 16; value++) drive(3'((value * 3 + 1) % 8));

        // restart after tm_en falls for three clocks in segment 5
        phase = "restart, first run";
        hold_entry_inputs();
        @(negedge clk);
        tm_en = 1'b1;
        repeat (SYNC_STAGES + 5 * HOLD_CLOCKS + 10) @(negedge clk);
        hold_entry_inputs();
        tm_en = 1'b0;
        repeat (2) @(negedge clk);
        phase = "restart after three clocks low";
        tm_en = 1'b1;
        check_sequence();

        // restart after tm_en falls for one clock in segment 2
        phase = "restart, second run";
        tm_en = 1'b0;
        repeat (SYNC_STAGES + 2) @(negedge clk);
        hold_entry_inputs();
        tm_en = 1'b1;
        repeat (SYNC_STAGES + 2 * HOLD_CLOCKS + 7) @(negedge clk);
        hold_entry_inputs();
        tm_en = 1'b0;
        @(negedge clk);
        phase = "restart after one clock low";
        tm_en = 1'b1;
        check_sequence();

        phase = "final exit";
        tm_en = 1'b0;
        check_exit();
        scramble = 1'b0;
        for (int value = 0; value < 8; value++) drive(value[2:0]);

        if (strobes_checked != 3 * (SEGMENTS + 1)) begin
            $display("FAIL %0d model samples checked, expected %0d", strobes_checked, 3 * (SEGMENTS + 1));
            failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
