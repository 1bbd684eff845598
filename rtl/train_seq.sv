// ---------------------------------------------------------------
// train_seq.sv  --  RESET, CAL, ADAPT, RUN and FAIL sequencer
// ---------------------------------------------------------------
module train_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic [3:0] cal_stopped,
    input  logic [3:0] cal_failed,
    input  logic       adapt_finished,
    output logic [2:0] state,
    output logic       cal_start,
    output logic       adapt_start
);

    localparam logic [2:0] RESET = 3'd0,
                           CAL   = 3'd1,
                           ADAPT = 3'd2,
                           RUN   = 3'd3,
                           FAIL  = 3'd4;

    // words held in RESET while the deserialiser output fills
    localparam logic [4:0] RESET_WORDS = 5'd16;

    logic [4:0] wait_count;

    // The start pulses are high in the first cycle of CAL and ADAPT, while the
    // loops still show the flags of the previous run, so no exit is taken then.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= RESET;
            wait_count  <= '0;
            cal_start   <= 1'b0;
            adapt_start <= 1'b0;
        end else begin
            cal_start   <= 1'b0;
            adapt_start <= 1'b0;
            if (restart) begin
                state      <= RESET;
                wait_count <= '0;
            end else
                case (state)
                    RESET:
                        if (wait_count == RESET_WORDS - 5'd1) begin
                            state     <= CAL;
                            cal_start <= 1'b1;
                        end else begin
                            wait_count <= wait_count + 5'd1;
                        end
                    CAL:
                        if (!cal_start && cal_stopped == 4'b1111) begin
                            if (cal_failed != 4'b0000) begin
                                state <= FAIL;
                            end else begin
                                state       <= ADAPT;
                                adapt_start <= 1'b1;
                            end
                        end
                    ADAPT:
                        if (!adapt_start && adapt_finished)
                            state <= RUN;
                    RUN:     state <= RUN;
                    default: state <= FAIL;
                endcase
        end

endmodule
