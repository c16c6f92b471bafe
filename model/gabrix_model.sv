// ---------------------------------------------------------------------------
// gabrix_model.sv : real-number model of the LO generator
// ---------------------------------------------------------------------------
`timescale 1fs / 1fs

module gabrix_model (
    input  logic       pd,
    input  logic [4:0] trim,
    output logic       lo_i,
    output logic       lo_q,
    output logic       lo_ib,
    output logic       lo_qb,
    output logic       tap_i,
    output logic       tap_q
);

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------

    // Each value comes from a plusarg (+vdd=1.2), or else from the file
    // named by +params=FILE, which holds one "name value" pair a line. The
    // supply coefficients are per volt and the temperature ones per degree C.
    real a_ps_ua, a_vdd, a_temp;
    real b_ps, b_vdd, b_temp;
    real vdd0, temp0, vdd, temp;
    real trim_base, trim_lsb_ua;
    real startup_ns, phase_error_deg;

    function automatic real number(string name, string text);
        real    value;
        string  rest;
        integer count;
        count = $sscanf(text, "%f%s", value, rest);
        if (count != 1 || value != value || value > 1.0e300 || value < -1.0e300)
            $fatal(1, "gabrix_model: %s = '%s' is not a number", name, text);
        return value;
    endfunction

    function automatic real parameter_value(string name);
        string  path, line, key, text;
        integer file, count;
        if ($value$plusargs({name, "=%s"}, text))
            return number(name, text);

        if ($value$plusargs("params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "gabrix_model: cannot open parameter file %s", path);
            while (!$feof(file)) begin
                if ($fgets(line, file) == 0)
                    break;
                count = $sscanf(line, "%s %s", key, text);
                if (count <= 0 || key.substr(0, 0) == "#")
                    continue;
                if (count != 2)
                    $fatal(1, "gabrix_model: %s: %s has no value", path, key);
                if (key == name) begin
                    $fclose(file);
                    return number(name, text);
                end
            end
            $fclose(file);
        end
        $fatal(1, "gabrix_model: parameter %s is missing", name);
        return 0.0;
    endfunction

    task automatic load_parameters;
        a_ps_ua         = parameter_value("a_ps_ua");
        a_vdd           = parameter_value("a_vdd");
        a_temp          = parameter_value("a_temp");
        b_ps            = parameter_value("b_ps");
        b_vdd           = parameter_value("b_vdd");
        b_temp          = parameter_value("b_temp");
        vdd0            = parameter_value("vdd0");
        temp0           = parameter_value("temp0");
        vdd             = parameter_value("vdd");
        temp            = parameter_value("temp");
        trim_base       = parameter_value("trim_base");
        trim_lsb_ua     = parameter_value("trim_lsb_ua");
        startup_ns      = parameter_value("startup_ns");
        phase_error_deg = parameter_value("phase_error_deg");
    endtask

    // -----------------------------------------------------------------------
    // Frequency law
    // -----------------------------------------------------------------------

    // ring period = a / I(code) + b, a and b linear in supply and temperature
    function automatic real current_ua(logic [4:0] code);
        return (trim_base + code) * trim_lsb_ua;
    endfunction

    function automatic real ring_period_ps(logic [4:0] code);
        real a, b;
        a = a_ps_ua * (1.0 + a_vdd * (vdd - vdd0) + a_temp * (temp - temp0));
        b = b_ps    * (1.0 + b_vdd * (vdd - vdd0) + b_temp * (temp - temp0));
        return a / current_ua(code) + b;
    endfunction

    // the LO runs at a quarter of the ring, times in fs
    function automatic real lo_period_fs(logic [4:0] code);
        return 4.0 * 1.0e3 * ring_period_ps(code);
    endfunction

    // -----------------------------------------------------------------------
    // Phases and taps
    // -----------------------------------------------------------------------

    // phases 0 to 3 are I, Q, IB and QB
    task automatic drive(int phase, logic level);
        case (phase)
            0: begin lo_i  = level; if (level) tap_i = 1'b1; end
            1: begin lo_q  = level; if (level) tap_q = 1'b1; end
            2: begin lo_ib = level; if (level) tap_i = 1'b0; end
            3: begin lo_qb = level; if (level) tap_q = 1'b0; end
        endcase
    endtask

    // register reset 1000, tap_q held low by pd through its reset gate
    task automatic hold_reset;
        lo_i  = 1'b1;
        lo_q  = 1'b0;
        lo_ib = 1'b0;
        lo_qb = 1'b0;
        tap_i = 1'b1;
        tap_q = 1'b0;
    endtask

    // Waits until an absolute time in fs, or until pd leaves 0. Each edge is
    // placed from its own absolute time, so the 1 fs rounding of a delay
    // never accumulates from cycle to cycle.
    task automatic wait_until(real time_fs, output logic running);
        real delay;
        delay = time_fs - $realtime;
        running = 1'b1;
        if (delay > 0.0) begin
            fork
                #(delay);
                wait (pd !== 1'b0);
            join_any
            disable fork;
        end
        if (pd !== 1'b0)
            running = 1'b0;
    endtask

    // -----------------------------------------------------------------------
    // Sequence from power-down release
    // -----------------------------------------------------------------------

    initial begin : phases
        real  shift_fs, quarter_fs, q_offset_fs, fall_fs, rise_fs;
        int   active, next;
        logic running;

        load_parameters();
        if (phase_error_deg >= 90.0 || phase_error_deg <= -90.0)
            $fatal(1, "gabrix_model: phase_error_deg = %f is a quarter cycle or more",
                   phase_error_deg);
        if (startup_ns < 0.0)
            $fatal(1, "gabrix_model: startup_ns = %f is negative", startup_ns);

        forever begin
            hold_reset();
            wait (pd === 1'b0);

            active   = 0;
            shift_fs = $realtime + 1.0e6 * startup_ns;
            running  = 1'b1;

            while (running) begin
                if ($isunknown(trim))
                    $fatal(1, "gabrix_model: trim is unknown while running");
                if (ring_period_ps(trim) <= 0.0)
                    $fatal(1, "gabrix_model: ring period %f ps at code %0d", ring_period_ps(trim), trim);
                quarter_fs  = lo_period_fs(trim) / 4.0;
                q_offset_fs = lo_period_fs(trim) * phase_error_deg / 360.0;
                next        = (active + 1) % 4;

                // I and IB switch at the register edge, Q and QB late by the offset
                fall_fs = shift_fs + ((active % 2) ? q_offset_fs : 0.0);
                rise_fs = shift_fs + ((next % 2)   ? q_offset_fs : 0.0);

                // the active phase falls and the next one rises, in time order
                if (fall_fs <= rise_fs) begin
                    wait_until(fall_fs, running);
                    if (running) drive(active, 1'b0);
                    if (running) wait_until(rise_fs, running);
                    if (running) drive(next, 1'b1);
                end else begin
                    wait_until(rise_fs, running);
                    if (running) drive(next, 1'b1);
                    if (running) wait_until(fall_fs, running);
                    if (running) drive(active, 1'b0);
                end

                active   = next;
                shift_fs = shift_fs + quarter_fs;
            end
        end
    end

endmodule
