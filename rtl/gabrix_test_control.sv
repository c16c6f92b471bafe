// ---------------------------------------------------------------------------
// gabrix_test_control.sv : measurement sequence on the tester reference
// ---------------------------------------------------------------------------
module gabrix_test_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_en,
    input  logic        echo,
    input  logic [13:0] count,
    input  logic [13:0] limit_low,
    input  logic [13:0] limit_high,
    output logic        gate,
    output logic        done,
    output logic        pass,
    output logic [13:0] result
);

    localparam int GATE_CYCLES   = 1024;
    localparam int ANSWER_CYCLES = 64;

    typedef enum logic [1:0] {
        IDLE,
        ARM,
        GATE,
        READ
    } state_t;

    state_t     state;
    logic       test_en_last;
    logic       start;
    logic       answered;
    logic       in_limits;
    logic [9:0] timer;

    assign start     = test_en && !test_en_last;
    assign in_limits = (limit_low <= count) && (count <= limit_high);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            test_en_last <= 1'b0;
            answered     <= 1'b0;
            timer        <= '0;
            gate         <= 1'b0;
            done         <= 1'b0;
            pass         <= 1'b0;
            result       <= '0;
        end else begin
            test_en_last <= test_en;

            if (start) begin
                state    <= ARM;
                answered <= 1'b0;
                timer    <= '0;
                gate     <= 1'b0;
                done     <= 1'b0;
                pass     <= 1'b0;
                result   <= '0;
            end else begin
                case (state)

                    // wait for the echo of the last gate to drop
                    ARM: begin
                        if (!echo) begin
                            state <= GATE;
                            gate  <= 1'b1;
                            timer <= '0;
                        end else if (timer == 10'(ANSWER_CYCLES - 1)) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            timer <= timer + 10'd1;
                        end
                    end

                    // gate
                    GATE: begin
                        if (echo)
                            answered <= 1'b1;
                        if (timer == 10'(GATE_CYCLES - 1)) begin
                            state <= READ;
                            gate  <= 1'b0;
                            timer <= '0;
                        end else begin
                            timer <= timer + 10'd1;
                        end
                    end

                    // The count has stopped once the echo falls. Without an
                    // answer in time the result stays 0 and pass stays low.
                    READ: begin
                        if (echo)
                            answered <= 1'b1;
                        if (answered && !echo) begin
                            state  <= IDLE;
                            done   <= 1'b1;
                            pass   <= in_limits;
                            result <= count;
                        end else if (timer == 10'(ANSWER_CYCLES - 1)) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            timer <= timer + 10'd1;
                        end
                    end

                    default: state <= IDLE;

                endcase
            end
        end
    end

endmodule
