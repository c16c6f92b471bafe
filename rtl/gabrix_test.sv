// ---------------------------------------------------------------------------
// gabrix_test.sv : production frequency test of the I phase
// ---------------------------------------------------------------------------
module gabrix_test (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic test_en,
    input  logic tap_i,
    input  logic tap_q,
    input  logic tp_shift,
    input  logic tp_din,
    output logic tp_dout,
    output logic done,
    output logic pass
);

    logic        prescaler_2;
    logic        prescaler_4;
    logic        gate;
    logic        echo;
    logic        echo_sync;
    logic [13:0] count;
    logic [13:0] count_sync;
    logic [13:0] limit_low;
    logic [13:0] limit_high;
    logic [13:0] result;

    // The dummy loads tap_q exactly as the first stage loads tap_i, and its
    // output is unused, so it is kept through synthesis.
    (* keep *) logic prescaler_dummy;

    // -----------------------------------------------------------------------
    // Ripple prescaler
    // -----------------------------------------------------------------------
    always_ff @(posedge tap_i or negedge rst_n) begin
        if (!rst_n)
            prescaler_2 <= 1'b0;
        else
            prescaler_2 <= !prescaler_2;
    end

    always_ff @(posedge prescaler_2 or negedge rst_n) begin
        if (!rst_n)
            prescaler_4 <= 1'b0;
        else
            prescaler_4 <= !prescaler_4;
    end

    always_ff @(posedge tap_q or negedge rst_n) begin
        if (!rst_n)
            prescaler_dummy <= 1'b0;
        else
            prescaler_dummy <= !prescaler_dummy;
    end

    // -----------------------------------------------------------------------
    // LO domain
    // -----------------------------------------------------------------------
    gabrix_test_counter counter (
        .clk   (prescaler_4),
        .rst_n (rst_n),
        .gate  (gate),
        .count (count),
        .echo  (echo)
    );

    // -----------------------------------------------------------------------
    // Reference domain
    // -----------------------------------------------------------------------
    gabrix_test_sync echo_synchroniser (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .d     (echo),
        .q     (echo_sync)
    );

    // The count stops one LO cycle before the echo falls, so its bits have
    // settled together by the time the control reads them.
    gabrix_test_sync #(
        .WIDTH (14)
    ) count_synchroniser (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .d     (count),
        .q     (count_sync)
    );

    gabrix_test_control control (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .test_en    (test_en),
        .echo       (echo_sync),
        .count      (count_sync),
        .limit_low  (limit_low),
        .limit_high (limit_high),
        .gate       (gate),
        .done       (done),
        .pass       (pass),
        .result     (result)
    );

    gabrix_test_port port (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .shift      (tp_shift),
        .din        (tp_din),
        .result     (result),
        .pass       (pass),
        .dout       (tp_dout),
        .limit_low  (limit_low),
        .limit_high (limit_high)
    );

endmodule
