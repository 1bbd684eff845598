// ---------------------------------------------------------------
// offset_cal.sv  --  slicer offset search in CAL
// ---------------------------------------------------------------
module offset_cal (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [15:0]       word_d,
    input  logic [15:0]       word_e,
    input  logic [15:0]       samples,
    input  logic [7:0]        timeout,
    input  logic [3:0]        blank,
    input  logic [3:0]        hold,
    output logic signed [6:0] trim [4],
    output logic [3:0]        stopped,
    output logic [3:0]        failed
);

    // slicer order: 0 DE (even D), 1 DO (odd D), 2 EE (even E), 3 EO (odd E)
    logic [12:0] group_words;
    logic [16:0] group_samples;
    logic [12:0] counted;
    logic [3:0]  skip;
    logic        running;
    logic [3:0]  word_ones [4];
    logic [15:0] ones [4];
    logic [15:0] total [4];
    logic [7:0]  steps [4];
    logic [1:0]  flips [4];
    logic        stepped [4];
    logic        down [4];

    assign group_words   = (samples[15:3] == 13'd0) ? 13'd1 : samples[15:3];
    assign group_samples = {1'b0, group_words, 3'b000};

    // Ones of each slicer in this word
    always_comb
        for (int s = 0; s < 4; s++) begin
            word_ones[s] = '0;
            for (int i = 0; i < 8; i++)
                word_ones[s] = word_ones[s] + 4'((s < 2) ? word_d[2 * i + s] : word_e[2 * i + s - 2]);
            total[s] = ones[s] + 16'(word_ones[s]);
        end

    logic group_end;
    assign group_end = running && skip == 4'd0 && counted == group_words - 13'd1;

    // Step decision at the end of a group
    logic [16:0] twice [4];
    logic        go_down [4];
    logic [1:0]  flips_next [4];

    always_comb
        for (int s = 0; s < 4; s++) begin
            twice[s]      = {total[s], 1'b0};
            go_down[s]    = twice[s] > group_samples;
            flips_next[s] = flips[s] + 2'((stepped[s] && go_down[s] != down[s]) ? 1 : 0);
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running <= 1'b0;
            skip    <= '0;
            counted <= '0;
            stopped <= '1;
            failed  <= '0;
            for (int s = 0; s < 4; s++) begin
                trim[s]    <= '0;
                ones[s]    <= '0;
                steps[s]   <= '0;
                flips[s]   <= '0;
                stepped[s] <= 1'b0;
                down[s]    <= 1'b0;
            end
        end else if (start) begin
            running <= 1'b1;
            skip    <= blank;
            counted <= '0;
            stopped <= hold;
            failed  <= '0;
            for (int s = 0; s < 4; s++) begin
                trim[s]    <= '0;
                ones[s]    <= '0;
                steps[s]   <= '0;
                flips[s]   <= '0;
                stepped[s] <= 1'b0;
                down[s]    <= 1'b0;
            end
        end else if (running) begin
            if (stopped == 4'b1111) begin
                running <= 1'b0;
            end else if (skip != 4'd0) begin
                skip <= skip - 4'd1;
            end else if (!group_end) begin
                counted <= counted + 13'd1;
                for (int s = 0; s < 4; s++)
                    ones[s] <= total[s];
            end else begin
                counted <= '0;
                skip    <= blank;
                for (int s = 0; s < 4; s++) begin
                    ones[s] <= '0;
                    if (!stopped[s]) begin
                        steps[s] <= steps[s] + 8'd1;

                        // tie, second flip, end of range, step and time-out
                        if (twice[s] == group_samples) begin
                            stopped[s] <= 1'b1;
                        end else begin
                            stepped[s] <= 1'b1;
                            down[s]    <= go_down[s];
                            flips[s]   <= flips_next[s];
                            if (flips_next[s] == 2'd2) begin
                                stopped[s] <= 1'b1;
                            end else if (go_down[s] ? trim[s] == -7'sd63 : trim[s] == 7'sd63) begin
                                stopped[s] <= 1'b1;
                                failed[s]  <= 1'b1;
                            end else begin
                                trim[s] <= go_down[s] ? trim[s] - 7'sd1 : trim[s] + 7'sd1;
                                if (steps[s] + 8'd1 >= timeout) begin
                                    stopped[s] <= 1'b1;
                                    failed[s]  <= 1'b1;
                                end
                            end
                        end
                    end
                end
            end
        end

endmodule
