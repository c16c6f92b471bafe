// ---------------------------------------------------------------------------
// gabrix_test_counter.sv : LO-domain gated counter and echo
// ---------------------------------------------------------------------------
module gabrix_test_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        gate,
    output logic [13:0] count,
    output logic        echo
);

    logic gate_sync;

    gabrix_test_sync gate_synchroniser (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (gate),
        .q     (gate_sync)
    );

    // Reset is released asynchronously to the LO. Every flop here holds a D
    // equal to its reset value while the gate is low, so a recovery miss on
    // that edge changes nothing.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            echo  <= 1'b0;
        end else begin
            echo <= gate_sync;
            if (gate_sync)
                count <= echo ? count + 14'd1 : 14'd1;
        end
    end

endmodule
