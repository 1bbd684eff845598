// ---------------------------------------------------------------
// rx_logic.sv  --  receive slice logic, top level
// ---------------------------------------------------------------
module rx_logic (
    input  logic        CK200,
    input  logic        RSTN,
    input  logic [7:0]  D,
    input  logic [7:0]  E,

    output logic        CK100,
    input  logic [4:0]  reg_addr,
    input  logic        reg_write,
    input  logic        reg_read,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        TAP1S,
    output logic [5:0]  TAP1,
    output logic        TAP2S,
    output logic [5:0]  TAP2,
    output logic        TAP3S,
    output logic [5:0]  TAP3,
    output logic        TRIMS_DE,
    output logic [5:0]  TRIM_DE,
    output logic        TRIMS_DO,
    output logic [5:0]  TRIM_DO,
    output logic        TRIMS_EE,
    output logic [5:0]  TRIM_EE,
    output logic        TRIMS_EO,
    output logic [5:0]  TRIM_EO,
    output logic        CAL,

    output logic [2:0]  state,
    output logic        cal_fail,
    output logic        adapt_timeout,
    output logic        prbs_lock
);

    // Resets
    logic rst200_n, rst100_n;

    reset_sync u_sync200 (.clk(CK200), .rst_n(RSTN), .sync_rst_n(rst200_n));
    reset_sync u_sync100 (.clk(CK100), .rst_n(RSTN), .sync_rst_n(rst100_n));

    // Gearbox
    logic [15:0] word_d, word_e;
    logic [2:0]  prev_d;
    logic        prev_e;

    rx_gearbox u_gearbox (
        .CK200, .rst200_n, .rst100_n, .D, .E,
        .ck100(CK100), .word_d, .word_e, .prev_d, .prev_e
    );

    // Registers
    logic              restart, prbs_clear;
    logic [9:0]        dead_zone;
    logic [15:0]       cal_samples, adapt_length, adapt_settle;
    logic [7:0]        cal_timeout;
    logic [3:0]        blank;
    logic [6:0]        override;
    logic signed [6:0] override_code [7];
    logic signed [6:0] loop_code [7];
    logic [2:0]        saturated;
    logic [15:0]       prbs_errors;

    // Sequencer
    logic       cal_start, adapt_start, adapt_finished;
    logic [3:0] cal_stopped, cal_failed;

    train_seq u_train (
        .clk(CK100), .rst_n(rst100_n), .restart,
        .cal_stopped, .cal_failed, .adapt_finished,
        .state, .cal_start, .adapt_start
    );

    // Loops
    logic signed [6:0] tap [3];
    logic signed [6:0] trim [4];

    dfe_adapt u_dfe (
        .clk(CK100), .rst_n(rst100_n), .start(adapt_start),
        .word_d, .word_e, .prev_d, .prev_e,
        .dead_zone, .blank, .length(adapt_length), .settle(adapt_settle),
        .hold({override[6], override[1:0]}), .code(tap), .saturated,
        .finished(adapt_finished), .timed_out(adapt_timeout)
    );

    offset_cal u_cal (
        .clk(CK100), .rst_n(rst100_n), .start(cal_start),
        .word_d, .word_e,
        .samples(cal_samples), .timeout(cal_timeout), .blank, .hold(override[5:2]),
        .trim, .stopped(cal_stopped), .failed(cal_failed)
    );

    assign loop_code[0] = tap[0];
    assign loop_code[1] = tap[1];
    assign loop_code[2] = trim[0];
    assign loop_code[3] = trim[1];
    assign loop_code[4] = trim[2];
    assign loop_code[5] = trim[3];
    assign loop_code[6] = tap[2];

    prbs7_chk u_prbs (
        .clk(CK100), .rst_n(rst100_n), .clear(prbs_clear), .word_d,
        .lock(prbs_lock), .errors(prbs_errors)
    );

    regs u_regs (
        .clk(CK100), .rst_n(rst100_n),
        .addr(reg_addr), .write(reg_write), .read(reg_read), .wdata(reg_wdata), .rdata(reg_rdata),
        .restart, .prbs_clear, .dead_zone, .cal_samples, .cal_timeout, .blank,
        .adapt_length, .adapt_settle, .override, .override_code,
        .state, .cal_stopped, .cal_failed, .adapt_timed_out(adapt_timeout),
        .saturated, .prbs_lock, .prbs_errors, .loop_code
    );

    // Code outputs
    // Sign and magnitude, the sign high for a negative code. An override of -64
    // gives -63. The taps are held at zero in CAL, because a tap would feed the
    // slicer decisions back into the offset search.
    assign CAL      = state == 3'd1;
    assign cal_fail = cal_failed != 4'b0000;

    logic signed [6:0] applied [7];

    always_comb
        for (int i = 0; i < 7; i++)
            applied[i] = override[i] ? override_code[i] : loop_code[i];

    function automatic logic [6:0] sign_magnitude(input logic signed [6:0] code);
        if (code == -7'sd64)
            return {1'b1, 6'd63};
        return code < 0 ? {1'b1, 6'(-code)} : {1'b0, code[5:0]};
    endfunction

    assign {TAP1S, TAP1}       = CAL ? 7'd0 : sign_magnitude(applied[0]);
    assign {TAP2S, TAP2}       = CAL ? 7'd0 : sign_magnitude(applied[1]);
    assign {TAP3S, TAP3}       = CAL ? 7'd0 : sign_magnitude(applied[6]);
    assign {TRIMS_DE, TRIM_DE} = sign_magnitude(applied[2]);
    assign {TRIMS_DO, TRIM_DO} = sign_magnitude(applied[3]);
    assign {TRIMS_EE, TRIM_EE} = sign_magnitude(applied[4]);
    assign {TRIMS_EO, TRIM_EO} = sign_magnitude(applied[5]);

endmodule
