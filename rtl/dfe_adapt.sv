// ---------------------------------------------------------------
// dfe_adapt.sv  --  sign-sign tap-1 and tap-2 adaptation
// ---------------------------------------------------------------
module dfe_adapt (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [15:0]       word_d,
    input  logic [15:0]       word_e,
    input  logic [1:0]        prev_d,
    input  logic              prev_e,
    input  logic [9:0]        dead_zone,
    input  logic [3:0]        blank,
    input  logic [15:0]       length,
    input  logic [15:0]       settle,
    input  logic              hold1,
    input  logic              hold2,
    output logic signed [6:0] code1,
    output logic signed [6:0] code2,
    output logic              saturated1,
    output logic              saturated2,
    output logic              finished,
    output logic              timed_out
);

    logic [3:0]         skip;
    logic [15:0]        remaining;
    logic               running;
    logic               history;
    logic signed [11:0] acc1, acc2;
    logic signed [6:0]  low1, high1, low2, high2;
    logic [15:0]        quiet;

    // Votes
    // dx[m] holds D[m-2] and ex[m] holds E[m-1], so m = i + 1 for transition i = -1 .. 14.
    logic [17:0]       dx;
    logic [16:0]       ex;
    logic signed [5:0] vote1, vote2;

    assign dx = {word_d, prev_d};
    assign ex = {word_e, prev_e};

    always_comb begin
        vote1 = '0;
        vote2 = '0;
        for (int m = 0; m < 16; m++)
            if (dx[m + 1] != dx[m + 2] && (m != 0 || history)) begin
                vote1 = (ex[m] == dx[m + 1]) ? vote1 + 6'sd1 : vote1 - 6'sd1;
                vote2 = (ex[m] == dx[m])     ? vote2 + 6'sd1 : vote2 - 6'sd1;
            end
    end

    // Accumulate and step
    logic [10:0]        zone;
    logic signed [11:0] sum [2];
    logic signed [6:0]  code [2];
    logic signed [6:0]  next [2];
    logic signed [11:0] next_acc [2];
    logic               clip [2];

    assign zone    = (dead_zone == 10'd0) ? 11'd1 : {1'b0, dead_zone};
    assign sum[0]  = acc1 + 12'(vote1);
    assign sum[1]  = acc2 + 12'(vote2);
    assign code[0] = code1;
    assign code[1] = code2;

    always_comb
        for (int t = 0; t < 2; t++) begin
            clip[t]     = 1'b0;
            next[t]     = code[t];
            next_acc[t] = sum[t];
            if (sum[t] >= $signed({1'b0, zone})) begin
                next_acc[t] = '0;
                if (code[t] == 7'sd63) clip[t] = 1'b1;
                else                   next[t] = code[t] + 7'sd1;
            end else if (sum[t] <= -$signed({1'b0, zone})) begin
                next_acc[t] = '0;
                if (code[t] == -7'sd63) clip[t] = 1'b1;
                else                    next[t] = code[t] - 7'sd1;
            end
        end

    // Settle check: each code's span since the last reset
    // A span of three codes is the +-1 LSB window of the convergence figure, so dither inside it
    // does not reset the count.
    logic signed [6:0] new1, new2, low1_next, high1_next, low2_next, high2_next;
    logic              moved_away;

    assign new1       = hold1 ? code1 : next[0];
    assign new2       = hold2 ? code2 : next[1];
    assign low1_next  = (new1 < low1)  ? new1 : low1;
    assign high1_next = (new1 > high1) ? new1 : high1;
    assign low2_next  = (new2 < low2)  ? new2 : low2;
    assign high2_next = (new2 > high2) ? new2 : high2;
    assign moved_away = 8'(high1_next) - 8'(low1_next) > 8'sd2 || 8'(high2_next) - 8'(low2_next) > 8'sd2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running    <= 1'b0;
            skip       <= '0;
            remaining  <= '0;
            history    <= 1'b0;
            acc1       <= '0;
            acc2       <= '0;
            code1      <= '0;
            code2      <= '0;
            saturated1 <= 1'b0;
            saturated2 <= 1'b0;
            low1       <= '0;
            high1      <= '0;
            low2       <= '0;
            high2      <= '0;
            quiet      <= '0;
            finished   <= 1'b0;
            timed_out  <= 1'b0;
        end else if (start) begin
            running    <= 1'b1;
            skip       <= blank;
            remaining  <= length;
            history    <= 1'b0;
            acc1       <= '0;
            acc2       <= '0;
            code1      <= '0;
            code2      <= '0;
            saturated1 <= 1'b0;
            saturated2 <= 1'b0;
            low1       <= '0;
            high1      <= '0;
            low2       <= '0;
            high2      <= '0;
            quiet      <= '0;
            finished   <= 1'b0;
            timed_out  <= 1'b0;
        end else if (running) begin
            if (skip != 4'd0) begin
                skip <= skip - 4'd1;
            end else if (remaining != 16'd0) begin
                remaining <= remaining - 16'd1;
                history   <= 1'b1;
                if (!hold1) begin
                    acc1       <= next_acc[0];
                    code1      <= next[0];
                    saturated1 <= saturated1 | clip[0];
                end
                if (!hold2) begin
                    acc2       <= next_acc[1];
                    code2      <= next[1];
                    saturated2 <= saturated2 | clip[1];
                end
                if (moved_away) begin
                    low1  <= new1;
                    high1 <= new1;
                    low2  <= new2;
                    high2 <= new2;
                    quiet <= '0;
                end else begin
                    low1  <= low1_next;
                    high1 <= high1_next;
                    low2  <= low2_next;
                    high2 <= high2_next;
                    if (quiet != 16'hffff) quiet <= quiet + 16'd1;
                end
            end else begin
                running   <= 1'b0;
                finished  <= 1'b1;
                timed_out <= quiet < settle;
            end
        end

endmodule
