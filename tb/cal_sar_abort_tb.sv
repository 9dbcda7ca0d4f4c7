// ---------------------------------------------------------------------------
// cal_sar_abort_tb.sv    Switch order when rst_n aborts a calibration
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Counts every moment in which conn and zero are high together, however
// short, and every unknown level on either after the first reset.
module switch_watch (
    input  logic conn,
    input  logic zero,
    input  logic armed
);

    integer overlaps = 0;
    integer unknowns = 0;
    real    overlap_start_ns = 0.0;
    real    longest_ns = 0.0;
    bit     overlap = 1'b0;

    always @(conn or zero or armed) if (armed) begin
        if ((conn !== 1'b0 && conn !== 1'b1) || (zero !== 1'b0 && zero !== 1'b1)) begin
            unknowns = unknowns + 1;
            if (unknowns <= 10)
                $display("%m at %0t: conn %b zero %b", $time, conn, zero);
        end

        if (conn === 1'b1 && zero === 1'b1 && !overlap) begin
            overlap = 1'b1;
            overlap_start_ns = $realtime;
            overlaps = overlaps + 1;
        end else if (overlap && !(conn === 1'b1 && zero === 1'b1)) begin
            overlap = 1'b0;
            if ($realtime - overlap_start_ns > longest_ns)
                longest_ns = $realtime - overlap_start_ns;
        end
    end

endmodule

module cal_sar_abort_tb;

    localparam real PERIOD_NS   = 1000.0;
    localparam real RELEASE_NS  = 300.0;     // rst_n rises this long after a rising edge
    localparam real CMP_NS      = 600.0;     // cmp_out moves this long after a rising edge
    localparam real RESET_NS    = 10.0;
    localparam real ARM_NS      = 50.0;
    localparam real MIN_SKEW_NS = 0.5;
    localparam int  HOLD        = 3;         // cycles in reset after each abort
    localparam int  SEED        = 2203;
    localparam int  STEPS       = 12;
    localparam int  PHASES      = 5;

    // ------------------------------------------------------------------
    // Abort points
    // ------------------------------------------------------------------

    // Step k aborts after the k-th rising edge from release. The RTL's
    // state at that point is checked against the expected one (code 7
    // stands for the synchroniser, while the core is still in reset).
    localparam logic [2:0] SYNC_CODE = 3'd7;

    string      step_name  [1:STEPS] = '{"SYNC", "IDLE", "OPEN", "SETTLE", "SIGN",
                                         "SEARCH bit 4", "SEARCH bit 3", "SEARCH bit 2",
                                         "SEARCH bit 1", "SEARCH bit 0", "UNZERO", "FINISH"};
    logic [2:0] step_state [1:STEPS] = '{3'd7, 3'd0, 3'd1, 3'd2, 3'd3,
                                         3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd5, 3'd6};

    // Phases after the rising edge: inside the flops' clock-to-output
    // delay, just past it, mid-high, just past the falling edge, and just
    // before the next rising edge.
    real phase_ns [0:PHASES-1] = '{0.2, 2.5, 250.0, 500.5, 999.5};

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------

    logic clk     = 1'b0;
    logic rst_n   = 1'b1;
    logic cmp_out = 1'b0;
    logic armed   = 1'b0;
    integer seed  = SEED;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    always @(posedge clk) cmp_out <= #(CMP_NS) $random(seed);

    initial begin
        #(RESET_NS) rst_n = 1'b0;
        #(ARM_NS - RESET_NS) armed = 1'b1;
    end

    // ------------------------------------------------------------------
    // RTL and gate netlist side by side
    // ------------------------------------------------------------------

    logic       rtl_conn, rtl_zero, rtl_half, rtl_cmp_en, rtl_cmp_clk, rtl_done;
    logic [5:0] rtl_trim;
    wire        gate_conn, gate_zero, gate_half, gate_cmp_en, gate_cmp_clk, gate_done;
    wire  [5:0] gate_trim;

    cal_sar rtl (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp_out (cmp_out),
        .conn    (rtl_conn),
        .zero    (rtl_zero),
        .trim    (rtl_trim),
        .half    (rtl_half),
        .cmp_en  (rtl_cmp_en),
        .cmp_clk (rtl_cmp_clk),
        .done    (rtl_done)
    );

    cal_sar_gates gates (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp_out (cmp_out),
        .conn    (gate_conn),
        .zero    (gate_zero),
        .trim    (gate_trim),
        .half    (gate_half),
        .cmp_en  (gate_cmp_en),
        .cmp_clk (gate_cmp_clk),
        .done    (gate_done)
    );

    // Cell delays from STA first, then the reset skew, which replaces the
    // zero reset arcs that STA writes.
    initial begin
        $sdf_annotate("build/logic/cal_sar_gates.sdf", gates);
        $sdf_annotate("tests/cases/abort_reset_skew.sdf", gates);
    end

    switch_watch rtl_watch  (.conn(rtl_conn),  .zero(rtl_zero),  .armed(armed));
    switch_watch gate_watch (.conn(gate_conn), .zero(gate_zero), .armed(armed));

    // ------------------------------------------------------------------
    // Reset delays seen in the gate netlist
    // ------------------------------------------------------------------

    // The count proves nothing unless zero really leaves reset after
    // isolated, so both delays are measured from core_rst_n. Only aborts
    // clear of a clock edge are measured, because a flop that is still
    // switching from the edge falls at its clock-to-output time instead.
    real    core_fall_ns      = 0.0;
    real    zero_delay_ns     = 1.0e9;
    real    isolated_delay_ns = 0.0;
    integer zero_resets       = 0;
    bit     measuring         = 1'b0;

    always @(negedge gates.core_rst_n) core_fall_ns = $realtime;

    always @(negedge gates.zero_reg.Q) if (measuring) begin
        zero_resets = zero_resets + 1;
        if ($realtime - core_fall_ns < zero_delay_ns) zero_delay_ns = $realtime - core_fall_ns;
    end

    always @(negedge gates.isolated) if (measuring)
        if ($realtime - core_fall_ns > isolated_delay_ns) isolated_delay_ns = $realtime - core_fall_ns;

    // ------------------------------------------------------------------
    // Aborts
    // ------------------------------------------------------------------

    integer mistakes = 0;

    task automatic verify(input bit ok, input string what);
        if (!ok) begin
            mistakes = mistakes + 1;
            if (mistakes <= 10) $display("at %0t: %s", $time, what);
        end
    endtask

    task automatic abort_at(input int step, input real phase);
        logic [2:0] state_now;

        @(posedge clk);
        #(RELEASE_NS);
        rst_n = 1'b1;

        repeat (step) @(posedge clk);
        #(phase);
        state_now = rtl.core_rst_n ? rtl.state : SYNC_CODE;
        verify(state_now === step_state[step],
               $sformatf("abort in %s found the RTL in state %0d", step_name[step], state_now));
        if (step >= 6 && step <= 10)
            verify(rtl.probe === (5'b10000 >> (step - 6)),
                   $sformatf("abort in %s found probe %b", step_name[step], rtl.probe));

        measuring = phase > 2.0 && phase < PERIOD_NS - 100.0;
        rst_n = 1'b0;
        repeat (HOLD) @(posedge clk);
        measuring = 1'b0;

        verify(rtl_conn === 1'b1 && rtl_zero === 1'b0, "RTL switches not at reset levels");
        verify(gate_conn === 1'b1 && gate_zero === 1'b0, "gate switches not at reset levels");
    endtask

    initial begin
        repeat (HOLD) @(posedge clk);

        for (int p = 0; p < PHASES; p++)
            for (int step = 1; step <= STEPS; step++)
                abort_at(step, phase_ns[p]);

        // A full calibration closes the run, so the normal sequence is
        // watched through to done on both.
        @(posedge clk);
        #(RELEASE_NS);
        rst_n = 1'b1;
        repeat (STEPS + 2) @(posedge clk);
        verify(rtl_done === 1'b1 && gate_done === 1'b1, "done not raised after a full calibration");
        verify(rtl_trim === gate_trim, "RTL and gate netlist end on different codes");
        verify(rtl_conn === 1'b1 && rtl_zero === 1'b0 && gate_conn === 1'b1 && gate_zero === 1'b0,
               "switches not in normal mode after done");

        // checks of the bench itself
        if (mistakes != 0)
            $fatal(1, "%0d bench checks failed", mistakes);
        if (zero_resets == 0 || zero_delay_ns - isolated_delay_ns < MIN_SKEW_NS)
            $fatal(1, "gate netlist: zero leaves reset %0.2f ns after isolated, under %0.2f ns (%0d resets seen)",
                   zero_delay_ns - isolated_delay_ns, MIN_SKEW_NS, zero_resets);

        $display("%0d aborts, %0d states at %0d phases", STEPS * PHASES, STEPS, PHASES);
        $display("gate netlist: zero leaves reset %0.2f ns after core_rst_n, isolated %0.2f ns",
                 zero_delay_ns, isolated_delay_ns);
        $display("RTL:          %0d overlaps, %0d unknown levels", rtl_watch.overlaps, rtl_watch.unknowns);
        $display("gate netlist: %0d overlaps, longest %0.3f ns, %0d unknown levels",
                 gate_watch.overlaps, gate_watch.longest_ns, gate_watch.unknowns);
        $display("overlaps = %0d", rtl_watch.overlaps + gate_watch.overlaps);
        $display("switch_unknowns = %0d", rtl_watch.unknowns + gate_watch.unknowns);
        $finish;
    end

endmodule
