// ---------------------------------------------------------------
// prbs7_chk.sv  --  self-synchronising PRBS7 checker, 16 bits a cycle
// ---------------------------------------------------------------
module prbs7_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [15:0] word_d,
    output logic        lock,
    output logic [15:0] errors
);

    // a word with this many errors or more loses the lock
    localparam logic [4:0] LOSS = 5'd8;

    logic [6:0] history;
    logic [6:0] free [17];
    logic [6:0] received [17];
    logic       expected [16];
    logic [4:0] misses;

    // x^7 + x^6 + 1: every bit is the bit 7 before it xor the bit 6 before it.
    // history[0] holds the latest bit, D[0] of a word is the earliest.
    always_comb begin
        free[0]     = history;
        received[0] = history;
        misses      = '0;
        for (int i = 0; i < 16; i++) begin
            expected[i]     = lock ? free[i][6] ^ free[i][5] : received[i][6] ^ received[i][5];
            misses          = misses + 5'(expected[i] != word_d[i]);
            free[i + 1]     = {free[i][5:0], free[i][6] ^ free[i][5]};
            received[i + 1] = {received[i][5:0], word_d[i]};
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history <= '0;
            lock    <= 1'b0;
            errors  <= '0;
        end else begin
            if (!lock) begin
                history <= received[16];
                lock    <= misses == 5'd0 && received[16] != 7'd0;
            end else if (misses >= LOSS) begin
                history <= received[16];
                lock    <= 1'b0;
            end else begin
                history <= free[16];
            end

            if (clear)
                errors <= '0;
            else if (lock && misses < LOSS)
                errors <= (errors > 16'hffff - 16'(misses)) ? 16'hffff : errors + 16'(misses);
        end

endmodule
