// ---------------------------------------------------------------
// rx_gearbox.sv  --  2:1 from CK200 bytes to CK100 words
// ---------------------------------------------------------------
module rx_gearbox (
    input  logic        CK200,
    input  logic        rst200_n,
    input  logic        rst100_n,
    input  logic [7:0]  D,
    input  logic [7:0]  E,
    output logic        ck100,
    output logic [15:0] word_d,
    output logic [15:0] word_e,
    output logic [2:0]  prev_d,
    output logic        prev_e
);

    logic        divider;
    logic [7:0]  half_d, half_e;
    logic [15:0] pair_d, pair_e;

    // CK200 side
    // The pair register loads only on the edge where ck100 falls, so it is
    // half a CK100 period old at every ck100 rising edge and never races it.
    always_ff @(posedge CK200 or negedge rst200_n)
        if (!rst200_n) begin
            divider <= 1'b0;
            half_d  <= '0;
            half_e  <= '0;
            pair_d  <= '0;
            pair_e  <= '0;
        end else begin
            divider <= ~divider;
            half_d  <= D;
            half_e  <= E;
            if (divider) begin
                pair_d <= {D, half_d};
                pair_e <= {E, half_e};
            end
        end

    // Word clock root
    // The flow defines SG13G2_CELLS and gets a kit buffer after the divider
    // register. The generated clock is declared on the buffer's output,
    // because one on the register's own output stops the clock tree builder.
`ifdef SG13G2_CELLS
    sg13g2_buf_4 u_ck100_root (.A(divider), .X(ck100));
`else
    assign ck100 = divider;
`endif

    // CK100 side
    always_ff @(posedge ck100 or negedge rst100_n)
        if (!rst100_n) begin
            word_d <= '0;
            word_e <= '0;
            prev_d <= '0;
            prev_e <= 1'b0;
        end else begin
            word_d <= pair_d;
            word_e <= pair_e;
            prev_d <= word_d[15:13];
            prev_e <= word_e[15];
        end

endmodule
