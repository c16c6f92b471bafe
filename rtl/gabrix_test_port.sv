// ---------------------------------------------------------------------------
// gabrix_test_port.sv : serial test port on the tester reference
// ---------------------------------------------------------------------------
module gabrix_test_port (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        shift,
    input  logic        din,
    input  logic [13:0] result,
    input  logic        pass,
    output logic        dout,
    output logic [13:0] limit_low,
    output logic [13:0] limit_high
);

    logic [27:0] limits;
    logic [14:0] readout;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            limits  <= '0;
            readout <= '0;
        end else if (shift) begin
            limits  <= {limits[26:0], din};
            readout <= {readout[13:0], 1'b0};
        end else begin
            readout <= {result, pass};
        end
    end

    assign {limit_low, limit_high} = limits;
    assign dout                    = readout[14];

endmodule
