// ---------------------------------------------------------------
// reset_tb.sv  --  unknown output bits of rx_logic after reset
// ---------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    localparam int CK200_HALF_NS = 5;
    localparam int CHECK_CYCLES  = 400;
    localparam int OUT_BITS      = 1 + 16 + 7 * 7 + 1 + 3 + 3;

    logic        CK200 = 1'b0;
    logic        RSTN;
    logic [7:0]  D, E;
    logic [4:0]  reg_addr;
    logic        reg_write, reg_read;
    logic [15:0] reg_wdata;

    logic        CK100;
    logic [15:0] reg_rdata;
    logic        TAP1S, TAP2S, TAP3S, TRIMS_DE, TRIMS_DO, TRIMS_EE, TRIMS_EO, CAL;
    logic [5:0]  TAP1, TAP2, TAP3, TRIM_DE, TRIM_DO, TRIM_EE, TRIM_EO;
    logic [2:0]  state;
    logic        cal_fail, adapt_timeout, prbs_lock;

    rx_logic dut (.*);

    always #(CK200_HALF_NS) CK200 = ~CK200;

    // every output bit in one vector
    logic [OUT_BITS-1:0] outputs;
    assign outputs = {CK100, reg_rdata, TAP1S, TAP1, TAP2S, TAP2, TAP3S, TAP3, TRIMS_DE, TRIM_DE,
                      TRIMS_DO, TRIM_DO, TRIMS_EE, TRIM_EE, TRIMS_EO, TRIM_EO, CAL, state, cal_fail,
                      adapt_timeout, prbs_lock};

    logic [OUT_BITS-1:0] ever_unknown = '0;
    int                  checks       = 0;
    int                  seed         = 1;

    task automatic check_outputs();
        for (int i = 0; i < OUT_BITS; i++)
            if ($isunknown(outputs[i]))
                ever_unknown[i] = 1'b1;
        checks++;
    endtask

    // Inputs are left unknown until reset is asserted, as at power-up.
    initial begin
        RSTN      = 1'bx;
        D         = 'x;
        E         = 'x;
        reg_addr  = 'x;
        reg_write = 1'bx;
        reg_read  = 1'bx;
        reg_wdata = 'x;
        #(3 * CK200_HALF_NS);

        // reset asserted between clock edges, checked from 1 ns later
        RSTN      = 1'b0;
        D         = '0;
        E         = '0;
        reg_addr  = '0;
        reg_write = 1'b0;
        reg_read  = 1'b0;
        reg_wdata = '0;
        #1;
        check_outputs();
        repeat (8) begin
            @(negedge CK200);
            check_outputs();
        end

        // release on a falling edge, random words after it
        RSTN = 1'b1;
        repeat (CHECK_CYCLES) begin
            @(negedge CK200);
            D = 8'($random(seed));
            E = 8'($random(seed));
            check_outputs();
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknown_outputs = %0d", $countones(ever_unknown));
        for (int i = 0; i < OUT_BITS; i++)
            if (ever_unknown[i])
                $display("unknown output bit %0d of the output vector", i);
        $finish;
    end

endmodule
