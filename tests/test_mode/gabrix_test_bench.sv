// ---------------------------------------------------------------------------
// gabrix_test_bench.sv : test logic around the real-number model
// ---------------------------------------------------------------------------
`timescale 1ps / 1fs

module gabrix_test_bench;

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------
    // The trim codes below give these LO frequencies only with the model
    // parameters that benches/test_mode.py passes.
    localparam logic [4:0]  CODE_800       = 5'd0;
    localparam logic [4:0]  CODE_900       = 5'd4;
    localparam logic [4:0]  CODE_1250      = 5'd18;
    localparam int          COUNT_800      = 6400;
    localparam int          COUNT_900      = 7200;
    localparam int          COUNT_1250     = 10000;
    localparam logic [13:0] LIMIT_LOW      = 14'd7100;
    localparam logic [13:0] LIMIT_HIGH     = 14'd7300;

    localparam int          REF_HALF_PS    = 15625;
    localparam int          RELEASE_PS     = 69;
    localparam int          SETTLE_PS      = 1_000_000;
    localparam int          STOP_PS        = 100_000;
    localparam int          DONE_CYCLES    = 1200;
    localparam int          ANSWER_CYCLES  = 64;
    localparam longint      WATCHDOG_PS    = 2_000_000_000;

    // -----------------------------------------------------------------------
    // Tester pins and model
    // -----------------------------------------------------------------------
    logic       clk_ref  = 1'b0;
    logic       rst_n    = 1'b1;
    logic       test_en  = 1'b0;
    logic       tp_shift = 1'b0;
    logic       tp_din   = 1'b0;
    logic       pd       = 1'b1;
    logic [4:0] trim     = CODE_900;

    wire lo_i, lo_q, lo_ib, lo_qb;
    wire tap_i, tap_q;
    wire tp_dout, done, pass;

    gabrix_model model (
        .pd    (pd),
        .trim  (trim),
        .lo_i  (lo_i),
        .lo_q  (lo_q),
        .lo_ib (lo_ib),
        .lo_qb (lo_qb),
        .tap_i (tap_i),
        .tap_q (tap_q)
    );

    gabrix_test dut (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .test_en  (test_en),
        .tap_i    (tap_i),
        .tap_q    (tap_q),
        .tp_shift (tp_shift),
        .tp_din   (tp_din),
        .tp_dout  (tp_dout),
        .done     (done),
        .pass     (pass)
    );

    always #(REF_HALF_PS) clk_ref = !clk_ref;

    initial begin
        #(WATCHDOG_PS);
        $display("FAIL watchdog at %0t, figures not printed", $realtime);
        $finish;
    end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    int checks         = 0;
    int failures       = 0;
    int flag_errors    = 0;
    int reset_unknowns = 0;
    int count_error    = 0;
    bit count_unknown  = 1'b0;
    int count_measured = -1;
    int cycle          = 0;
    int start_cycle    = 0;
    int done_cycles    = -1;
    int done_900       = -1;
    int done_stopped   = -1;

    always @(posedge clk_ref)
        cycle++;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0t: %s", $realtime, what);
        end
    endtask

    task automatic check_outputs_known(input string when);
        int unknowns;
        unknowns = int'($isunknown(tp_dout)) + int'($isunknown(done)) + int'($isunknown(pass));
        reset_unknowns += unknowns;
        check(unknowns == 0, $sformatf("%0d unknown outputs %s", unknowns, when));
    endtask

    task automatic check_outputs_cleared(input string when);
        check(tp_dout === 1'b0 && done === 1'b0 && pass === 1'b0,
              $sformatf("outputs %b%b%b, not 000, %s", tp_dout, done, pass, when));
    endtask

    // -----------------------------------------------------------------------
    // Tester actions
    // -----------------------------------------------------------------------
    // One access shifts 28 limit bits in and reads the 15 result bits, each
    // before the edge that shifts it.
    task automatic access(input  logic [13:0] low,
                          input  logic [13:0] high,
                          output logic [13:0] count,
                          output logic        flag);
        logic [27:0] limits;
        logic [14:0] readout;
        limits = {low, high};
        @(negedge clk_ref);
        tp_shift = 1'b1;
        for (int i = 27; i >= 0; i--) begin
            tp_din = limits[i];
            if (i >= 13)
                readout[i - 13] = tp_dout;
            @(negedge clk_ref);
        end
        tp_shift = 1'b0;
        tp_din   = 1'b0;
        {count, flag} = readout;
    endtask

    // At 900 MHz the tap edges fall on a 139 ps grid around each reference
    // edge. pd is released 69 ps after a reference edge, which with the
    // model's 20 ns start-up keeps every tap edge 69 ps or more from a
    // reference edge, so the count there does not hang on event order.
    task automatic start_lo(input logic [4:0] code);
        pd = 1'b1;
        #(STOP_PS);
        trim = code;
        @(posedge clk_ref);
        #(RELEASE_PS);
        pd = 1'b0;
        #(SETTLE_PS);
    endtask

    task automatic start_measurement(input string name);
        @(negedge clk_ref);
        test_en     = 1'b1;
        start_cycle = cycle;
        repeat (3) @(negedge clk_ref);
        test_en = 1'b0;
        check(done === 1'b0 && pass === 1'b0,
              $sformatf("%s: done %b pass %b after start, not 0 0", name, done, pass));
    endtask

    task automatic wait_done(input string name, input int cycles, output bit finished);
        int waited;
        waited = 0;
        while (done !== 1'b1 && waited < cycles) begin
            @(negedge clk_ref);
            waited++;
        end
        finished    = (done === 1'b1);
        done_cycles = cycle - start_cycle - 1;
        check(finished, $sformatf("%s: no done within %0d reference cycles", name, cycles));
    endtask

    // A measurement with limits, its count within one of the expected count
    // (exactly where expect_exact is set) and its flag.
    task automatic measure(input  string       name,
                           input  logic [13:0] low,
                           input  logic [13:0] high,
                           input  int          expected,
                           input  bit          expect_exact,
                           input  bit          expected_flag,
                           output int          count_read);
        logic [13:0] count;
        logic        flag;
        bit          finished;
        bit          flag_wrong;
        int          error;

        access(low, high, count, flag);
        start_measurement(name);
        access(low, high, count, flag);
        check(count === 14'd0 && flag === 1'b0,
              $sformatf("%s: old result %0d %b not cleared at start", name, count, flag));

        wait_done(name, DONE_CYCLES, finished);
        @(negedge clk_ref);
        flag_wrong = (pass !== expected_flag);
        access(low, high, count, flag);
        flag_wrong = flag_wrong || (flag !== expected_flag);

        count_read = $isunknown(count) ? -1 : int'(count);
        error      = (count_read < 0) ? -1
                   : (count_read > expected) ? count_read - expected : expected - count_read;

        check(!flag_wrong, $sformatf("%s: pass pin %b, serial flag %b, expected %b",
                                     name, pass, flag, expected_flag));
        check(flag === pass, $sformatf("%s: serial flag %b differs from pass pin %b",
                                       name, flag, pass));
        check(error >= 0 && error <= (expect_exact ? 0 : 1),
              $sformatf("%s: count %0d, expected %0d", name, count_read, expected));
        if (flag_wrong)
            flag_errors++;
        if (expected == COUNT_900) begin
            if (error < 0)
                count_unknown = 1'b1;
            else if (error > count_error)
                count_error = error;
        end
        $display("case %-24s count %6d  flag %b  limits %0d..%0d", name, count_read, flag,
                 low, high);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    initial begin : cases
        logic [13:0] count;
        logic        flag;
        bit          finished;
        int          count_read;

        $timeformat(-9, 3, " ns", 0);

        // Reset is asserted after time zero, so that its edge reaches every flop.
        #(1_000);
        rst_n = 1'b0;
        #(1_000);
        check_outputs_known("in reset");
        check_outputs_cleared("in reset");
        @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (2) @(negedge clk_ref);
        check_outputs_known("after reset release");
        check_outputs_cleared("after reset release");

        // count and flag inside the limits
        start_lo(CODE_900);
        measure("900 MHz inside", LIMIT_LOW, LIMIT_HIGH, COUNT_900, 1'b0, 1'b1, count_read);
        count_measured = count_read;
        done_900       = done_cycles;

        // flag outside the limits
        start_lo(CODE_800);
        measure("800 MHz below", LIMIT_LOW, LIMIT_HIGH, COUNT_800, 1'b0, 1'b0, count_read);
        start_lo(CODE_1250);
        measure("1250 MHz above", LIMIT_LOW, LIMIT_HIGH, COUNT_1250, 1'b0, 1'b0, count_read);

        // Both ends of the window are inclusive. These cases need the exact
        // count of 7200.
        start_lo(CODE_900);
        measure("900 MHz low = high", 14'd7200, 14'd7200, COUNT_900, 1'b1, 1'b1, count_read);
        measure("900 MHz below low", 14'd7201, 14'd7300, COUNT_900, 1'b1, 1'b0, count_read);
        measure("900 MHz above high", 14'd7100, 14'd7199, COUNT_900, 1'b1, 1'b0, count_read);

        // limits both ways round
        measure("900 MHz low > high", LIMIT_HIGH, LIMIT_LOW, COUNT_900, 1'b0, 1'b0, count_read);

        // LO stopped after a good measurement
        measure("900 MHz before stop", LIMIT_LOW, LIMIT_HIGH, COUNT_900, 1'b0, 1'b1, count_read);
        pd = 1'b1;
        #(STOP_PS);
        measure("LO stopped", LIMIT_LOW, LIMIT_HIGH, 0, 1'b1, 1'b0, count_read);
        done_stopped = done_cycles;

        // LO stopped during the gate, so its echo stays high
        start_lo(CODE_900);
        access(LIMIT_LOW, LIMIT_HIGH, count, flag);
        start_measurement("LO stopped in gate");
        repeat (200) @(negedge clk_ref);
        pd = 1'b1;
        wait_done("LO stopped in gate", DONE_CYCLES, finished);
        access(LIMIT_LOW, LIMIT_HIGH, count, flag);
        check(count === 14'd0 && flag === 1'b0 && pass === 1'b0,
              $sformatf("LO stopped in gate: count %0d flag %b pass %b, not 0 0 0",
                        count, flag, pass));
        if (flag !== 1'b0 || pass !== 1'b0)
            flag_errors++;

        // a new start against the stuck echo ends by time-out
        start_measurement("stuck echo");
        wait_done("stuck echo", 2 * ANSWER_CYCLES, finished);
        access(LIMIT_LOW, LIMIT_HIGH, count, flag);
        check(count === 14'd0 && flag === 1'b0 && pass === 1'b0,
              $sformatf("stuck echo: count %0d flag %b pass %b, not 0 0 0", count, flag, pass));
        if (flag !== 1'b0 || pass !== 1'b0)
            flag_errors++;

        // recovery once the LO runs again
        start_lo(CODE_900);
        measure("900 MHz recovered", LIMIT_LOW, LIMIT_HIGH, COUNT_900, 1'b0, 1'b1, count_read);

        // reset during a measurement
        start_measurement("reset in gate");
        repeat (100) @(negedge clk_ref);
        rst_n = 1'b0;
        #(1_000);
        check_outputs_known("in reset during a measurement");
        check_outputs_cleared("in reset during a measurement");
        @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (2) @(negedge clk_ref);
        check_outputs_known("after reset release during a measurement");
        access(14'd0, 14'd0, count, flag);
        check(count === 14'd0 && flag === 1'b0,
              $sformatf("reset in gate: count %0d flag %b after reset, not 0 0", count, flag));

        // figures
        $display("checks = %0d", checks);
        if (!count_unknown)
            $display("count_error = %0d", count_error);
        $display("count_900mhz = %0d", count_measured);
        $display("done_cycles_900mhz = %0d", done_900);
        $display("done_cycles_stopped = %0d", done_stopped);
        $display("flag_errors = %0d", flag_errors);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
