// ---------------------------------------------------------------
// dfe_adapt.sv  --  sign-sign adaptation of taps 1 to 3
// ---------------------------------------------------------------
module dfe_adapt (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [15:0]       word_d,
    input  logic [15:0]       word_e,
    input  logic [2:0]        prev_d,
    input  logic              prev_e,
    input  logic [9:0]        dead_zone,
    input  logic [3:0]        blank,
    input  logic [15:0]       length,
    input  logic [15:0]       settle,
    input  logic [2:0]        hold,
    output logic signed [6:0] code [3],
    output logic [2:0]        saturated,
    output logic              finished,
    output logic              timed_out
);

    logic [3:0]         skip;
    logic [15:0]        remaining;
    logic               running;
    logic               history;
    logic signed [11:0] acc [3];
    logic signed [6:0]  low [3], high [3];
    logic [15:0]        quiet;

    // Votes
    // dx[m] holds D[m-3] and ex[m] holds E[m-1], so m = i + 1 for transition i = -1 .. 14.
    // Each vote is twice its count of agreeing transitions less the count of transitions, so
    // that the counts add as trees and not as a chain of sixteen steps.
    logic [18:0]       dx;
    logic [16:0]       ex;
    logic [15:0]       transition;
    logic [15:0]       agree [3];
    logic [4:0]        transitions;
    logic [4:0]        agreed [3];
    logic signed [5:0] vote [3];

    assign dx = {word_d, prev_d};
    assign ex = {word_e, prev_e};

    always_comb
        for (int m = 0; m < 16; m++) begin
            transition[m] = dx[m + 2] != dx[m + 3] && (m != 0 || history);
            agree[0][m]   = transition[m] && ex[m] == dx[m + 2];
            agree[1][m]   = transition[m] && ex[m] == dx[m + 1];
            agree[2][m]   = transition[m] && ex[m] == dx[m];
        end

    assign transitions = 5'($countones(transition));

    always_comb
        for (int t = 0; t < 3; t++) begin
            agreed[t] = 5'($countones(agree[t]));
            vote[t]   = $signed({agreed[t], 1'b0}) - $signed({1'b0, transitions});
        end

    // Accumulate and step
    logic [10:0]        zone;
    logic signed [11:0] sum [3];
    logic signed [6:0]  next [3];
    logic signed [11:0] next_acc [3];
    logic               over [3], under [3], up [3], down [3], clip [3];

    assign zone = (dead_zone == 10'd0) ? 11'd1 : {1'b0, dead_zone};

    always_comb
        for (int t = 0; t < 3; t++) begin
            sum[t]      = acc[t] + 12'(vote[t]);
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
    logic signed [6:0] option [3][3], option_low [3][3], option_high [3][3];
    logic              option_away [3][3];
    logic signed [6:0] new_code [3], low_next [3], high_next [3];
    logic              away [3];
    logic              moved_away;

    always_comb
        for (int t = 0; t < 3; t++) begin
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

    assign moved_away = away[0] || away[1] || away[2];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running   <= 1'b0;
            skip      <= '0;
            remaining <= '0;
            history   <= 1'b0;
            saturated <= '0;
            quiet     <= '0;
            finished  <= 1'b0;
            timed_out <= 1'b0;
            for (int t = 0; t < 3; t++) begin
                acc[t]  <= '0;
                code[t] <= '0;
                low[t]  <= '0;
                high[t] <= '0;
            end
        end else if (start) begin
            running   <= 1'b1;
            skip      <= blank;
            remaining <= length;
            history   <= 1'b0;
            saturated <= '0;
            quiet     <= '0;
            finished  <= 1'b0;
            timed_out <= 1'b0;
            for (int t = 0; t < 3; t++) begin
                acc[t]  <= '0;
                code[t] <= '0;
                low[t]  <= '0;
                high[t] <= '0;
            end
        end else if (running) begin
            if (skip != 4'd0) begin
                skip <= skip - 4'd1;
            end else if (remaining != 16'd0) begin
                remaining <= remaining - 16'd1;
                history   <= 1'b1;
                for (int t = 0; t < 3; t++)
                    if (!hold[t]) begin
                        acc[t]       <= next_acc[t];
                        code[t]      <= next[t];
                        saturated[t] <= saturated[t] | clip[t];
                    end
                if (moved_away) begin
                    for (int t = 0; t < 3; t++) begin
                        low[t]  <= new_code[t];
                        high[t] <= new_code[t];
                    end
                    quiet <= '0;
                end else begin
                    for (int t = 0; t < 3; t++) begin
                        low[t]  <= low_next[t];
                        high[t] <= high_next[t];
                    end
                    if (quiet != 16'hffff) quiet <= quiet + 16'd1;
                end
            end else begin
                running   <= 1'b0;
                finished  <= 1'b1;
                timed_out <= quiet < settle;
            end
        end

endmodule
