// ---------------------------------------------------------------------------
// gabrix_model_tb.sv : model figures at one trim code
// ---------------------------------------------------------------------------
`timescale 1fs / 1fs

module gabrix_model_tb;

    localparam real RELEASE_NS = 10.0;
    localparam int  CYCLES     = 32;

    logic       pd;
    logic [4:0] trim;
    logic       lo_i, lo_q, lo_ib, lo_qb, tap_i, tap_q;

    gabrix_model dut (
        .pd    (pd),
        .trim  (trim),
        .lo_i  (lo_i),
        .lo_q  (lo_q),
        .lo_ib (lo_ib),
        .lo_qb (lo_qb),
        .tap_i (tap_i),
        .tap_q (tap_q)
    );

    // -----------------------------------------------------------------------
    // Sequence and unknown checks
    // -----------------------------------------------------------------------

    int previous;
    int wrong_sequences;

    function automatic void rose(int phase);
        if (phase != (previous + 1) % 4)
            wrong_sequences++;
        previous = phase;
    endfunction

    always @(posedge lo_i)  if (pd === 1'b0) rose(0);
    always @(posedge lo_q)  if (pd === 1'b0) rose(1);
    always @(posedge lo_ib) if (pd === 1'b0) rose(2);
    always @(posedge lo_qb) if (pd === 1'b0) rose(3);

    always @(lo_i, lo_q, lo_ib, lo_qb, tap_i, tap_q)
        if ($time > 0 && $isunknown({lo_i, lo_q, lo_ib, lo_qb, tap_i, tap_q}))
            $fatal(1, "gabrix_model_tb: unknown output at %0t fs", $time);

    task automatic check_reset(string when);
        if ({lo_i, lo_q, lo_ib, lo_qb, tap_i, tap_q} !== 6'b100010)
            $fatal(1, "gabrix_model_tb: %s, outputs %b and not the reset state 100010",
                   when, {lo_i, lo_q, lo_ib, lo_qb, tap_i, tap_q});
    endtask

    // -----------------------------------------------------------------------
    // Release and measurement
    // -----------------------------------------------------------------------

    task automatic measure(output real frequency_hz, output real startup_ns,
                           output real phase_deg, output real duty_pct,
                           output real tap_duty_pct);
        real release_fs, first_fall, first_rise, last_rise, q_rise, i_fall, tap_fall;
        real lag_sum, duty_sum, tap_sum;

        previous   = 0;
        pd         = 1'b0;
        release_fs = $realtime;

        @(negedge lo_i) first_fall = $realtime;
        @(posedge lo_i) first_rise = $realtime;
        last_rise = first_rise;
        lag_sum  = 0.0;
        duty_sum = 0.0;
        tap_sum  = 0.0;
        repeat (CYCLES) begin
            fork
                @(posedge lo_q)  q_rise   = $realtime;
                @(negedge lo_i)  i_fall   = $realtime;
                @(negedge tap_i) tap_fall = $realtime;
            join
            @(posedge lo_i);
            lag_sum  += (q_rise - last_rise) / ($realtime - last_rise);
            duty_sum += (i_fall - last_rise) / ($realtime - last_rise);
            tap_sum  += (tap_fall - last_rise) / ($realtime - last_rise);
            last_rise = $realtime;
        end

        frequency_hz = 1.0e15 * CYCLES / (last_rise - first_rise);
        startup_ns   = 1.0e-6 * (first_fall - release_fs);
        phase_deg    = 360.0 * lag_sum / CYCLES - 90.0;
        duty_pct     = 100.0 * duty_sum / CYCLES;
        tap_duty_pct = 100.0 * tap_sum / CYCLES;
    endtask

    initial begin
        int  code;
        real frequency_hz, startup_ns, phase_deg, duty_pct, tap_duty_pct;
        real again_hz, again_startup_ns, again_phase_deg, again_duty_pct, again_tap_pct;

        if (!$value$plusargs("code=%d", code) || code < 0 || code > 31)
            $fatal(1, "gabrix_model_tb: +code=N with N in 0..31 is required");
        trim            = code;
        wrong_sequences = 0;

        pd = 1'b1;
        #(1.0e6 * RELEASE_NS);
        check_reset("in power-down");
        measure(frequency_hz, startup_ns, phase_deg, duty_pct, tap_duty_pct);

        // power-down mid-cycle must restore 1000, and a second release repeat the first
        #(1.0e5);
        pd = 1'b1;
        #1;
        check_reset("after power-down mid-cycle");
        #(1.0e6 * RELEASE_NS);
        measure(again_hz, again_startup_ns, again_phase_deg, again_duty_pct, again_tap_pct);
        if (again_hz != frequency_hz || again_startup_ns != startup_ns)
            $fatal(1, "gabrix_model_tb: second release gives %e Hz and %f ns, first %e Hz and %f ns",
                   again_hz, again_startup_ns, frequency_hz, startup_ns);

        $display("model_code = %0d", code);
        $display("model_freq_hz = %.12e", frequency_hz);
        $display("model_startup_ns = %.6f", startup_ns);
        $display("model_phase_error_deg = %.6f", phase_deg);
        $display("model_duty_pct = %.6f", duty_pct);
        $display("model_tap_duty_pct = %.6f", tap_duty_pct);
        $display("model_wrong_sequences = %0d", wrong_sequences);
        $finish;
    end

endmodule
