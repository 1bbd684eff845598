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
    // Each vote is twice its count of agreeing transitions less the count of transitions, so
    // that the counts add as trees and not as a chain of sixteen steps.
    logic [17:0]       dx;
    logic [16:0]       ex;
    logic [15:0]       transition, agree1, agree2;
    logic [4:0]        transitions, agreed1, agreed2;
    logic signed [5:0] vote1, vote2;

    assign dx = {word_d, prev_d};
    assign ex = {word_e, prev_e};

    always_comb
        for (int m = 0; m < 16; m++) begin
            transition[m] = dx[m + 1] != dx[m + 2] && (m != 0 || history);
            agree1[m]     = transition[m] && ex[m] == dx[m + 1];
            agree2[m]     = transition[m] && ex[m] == dx[m];
        end

    assign transitions = 5'($countones(transition));
    assign agreed1     = 5'($countones(agree1));
    assign agreed2     = 5'($countones(agree2));
    assign vote1       = $signed({agreed1, 1'b0}) - $signed({1'b0, transitions});
    assign vote2       = $signed({agreed2, 1'b0}) - $signed({1'b0, transitions});

    // Accumulate and step
    logic [10:0]        zone;
    logic signed [11:0] sum [2];
    logic signed [6:0]  code [2];
    logic signed [6:0]  next [2];
    logic signed [11:0] next_acc [2];
    logic               over [2], under [2], up [2], down [2], clip [2];

    assign zone    = (dead_zone == 10'd0) ? 11'd1 : {1'b0, dead_zone};
    assign sum[0]  = acc1 + 12'(vote1);
    assign sum[1]  = acc2 + 12'(vote2);
    assign code[0] = code1;
    assign code[1] = code2;

    always_comb
        for (int t = 0; t < 2; t++) begin
            over[t]     = sum[t] >= $signed({1'b0, zone});
            under[t]    = !over[t] && sum[t] <= -$signed({1'b0, zone});
            up[t]       = over[t] && code[t] != 7'sd63;
            down[t]     = under[t] && code[t] != -7'sd63;
            clip[t]     = (over[t] || under[t]) && !up[t] && !down[t];
            next_acc[t] = (over[t] || under[t]) ? '0 : sum[t];
            next[t]     = up[t] ? code[t] + 7'sd1 : down[t] ? code[t] - 7'sd1 : code[t];
        end

    // Settle check: each code's span since the last reset
    // A span of three codes is the +-1 LSB window of the convergence figure, so dither inside it
    // does not reset the count. The span is worked out for the code one down, the same and one
    // up, ahead of the step, which then only selects among them.
    logic signed [6:0] low [2], high [2];
    logic signed [6:0] option [2][3], option_low [2][3], option_high [2][3];
    logic              option_away [2][3];
    logic              hold [2];
    logic signed [6:0] new_code [2], low_next [2], high_next [2];
    logic              away [2];
    logic signed [6:0] new1, new2, low1_next, high1_next, low2_next, high2_next;
    logic              moved_away;

    assign low[0]  = low1;
    assign low[1]  = low2;
    assign high[0] = high1;
    assign high[1] = high2;
    assign hold[0] = hold1;
    assign hold[1] = hold2;

    always_comb
        for (int t = 0; t < 2; t++) begin
            for (int k = 0; k < 3; k++) begin
                option[t][k]      = code[t] + 7'(k - 1);
                option_low[t][k]  = (option[t][k] < low[t])  ? option[t][k] : low[t];
                option_high[t][k] = (option[t][k] > high[t]) ? option[t][k] : high[t];
                option_away[t][k] = 8'(option_high[t][k]) - 8'(option_low[t][k]) > 8'sd2;
            end
            if (!hold[t] && up[t]) begin
                new_code[t]  = option[t][2];
                low_next[t]  = option_low[t][2];
                high_next[t] = option_high[t][2];
                away[t]      = option_away[t][2];
            end else if (!hold[t] && down[t]) begin
                new_code[t]  = option[t][0];
                low_next[t]  = option_low[t][0];
                high_next[t] = option_high[t][0];
                away[t]      = option_away[t][0];
            end else begin
                new_code[t]  = option[t][1];
                low_next[t]  = option_low[t][1];
                high_next[t] = option_high[t][1];
                away[t]      = option_away[t][1];
            end
        end

    assign new1       = new_code[0];
    assign new2       = new_code[1];
    assign low1_next  = low_next[0];
    assign high1_next = high_next[0];
    assign low2_next  = low_next[1];
    assign high2_next = high_next[1];
    assign moved_away = away[0] || away[1];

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
