// ---------------------------------------------------------------
// regs.sv  --  control and status registers on CK100
// ---------------------------------------------------------------
module regs (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [4:0]        addr,
    input  logic              write,
    input  logic              read,
    input  logic [15:0]       wdata,
    output logic [15:0]       rdata,

    output logic              restart,
    output logic              prbs_clear,
    output logic [9:0]        dead_zone,
    output logic [15:0]       cal_samples,
    output logic [7:0]        cal_timeout,
    output logic [3:0]        blank,
    output logic [15:0]       adapt_length,
    output logic [15:0]       adapt_settle,
    output logic [6:0]        override,
    output logic signed [6:0] override_code [7],

    input  logic [2:0]        state,
    input  logic [3:0]        cal_stopped,
    input  logic [3:0]        cal_failed,
    input  logic              adapt_timed_out,
    input  logic [2:0]        saturated,
    input  logic              prbs_lock,
    input  logic [15:0]       prbs_errors,
    input  logic signed [6:0] loop_code [7]
);

    // Addresses
    localparam logic [4:0] CTRL         = 5'h00,
                           STATUS       = 5'h01,
                           DEAD_ZONE    = 5'h02,
                           CAL_SAMPLES  = 5'h03,
                           CAL_TIMEOUT  = 5'h04,
                           BLANK        = 5'h05,
                           ADAPT_LENGTH = 5'h06,
                           ADAPT_SETTLE = 5'h07,
                           CODE_BASE    = 5'h08,
                           OVR_BASE     = 5'h10,
                           PRBS_ERRORS  = 5'h18;

    // Code and override order: TAP1, TAP2, DE, DO, EE, EO, TAP3
    // TAP3 comes after the trims, so that every older register keeps its address.

    // Defaults
    localparam logic [9:0]  DEAD_ZONE_RESET    = 10'd32;
    localparam logic [15:0] CAL_SAMPLES_RESET  = 16'd256;
    localparam logic [7:0]  CAL_TIMEOUT_RESET  = 8'd128;
    localparam logic [3:0]  BLANK_RESET        = 4'd4;
    localparam logic [15:0] ADAPT_LENGTH_RESET = 16'd8192;
    localparam logic [15:0] ADAPT_SETTLE_RESET = 16'd4096;

    // Writes
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            restart      <= 1'b0;
            prbs_clear   <= 1'b0;
            dead_zone    <= DEAD_ZONE_RESET;
            cal_samples  <= CAL_SAMPLES_RESET;
            cal_timeout  <= CAL_TIMEOUT_RESET;
            blank        <= BLANK_RESET;
            adapt_length <= ADAPT_LENGTH_RESET;
            adapt_settle <= ADAPT_SETTLE_RESET;
            override     <= '0;
            for (int i = 0; i < 7; i++)
                override_code[i] <= '0;
        end else begin
            restart    <= write && addr == CTRL && wdata[0];
            prbs_clear <= write && addr == CTRL && wdata[1];
            if (write)
                case (addr)
                    DEAD_ZONE:    dead_zone    <= wdata[9:0];
                    CAL_SAMPLES:  cal_samples  <= wdata;
                    CAL_TIMEOUT:  cal_timeout  <= wdata[7:0];
                    BLANK:        blank        <= wdata[3:0];
                    ADAPT_LENGTH: adapt_length <= wdata;
                    ADAPT_SETTLE: adapt_settle <= wdata;
                    default:
                        for (int i = 0; i < 7; i++)
                            if (addr == OVR_BASE + 5'(i)) begin
                                override[i]      <= wdata[15];
                                override_code[i] <= wdata[6:0];
                            end
                endcase
        end

    // Reads
    logic [15:0] status;
    assign status = {3'b000, saturated[2], cal_failed, prbs_lock, saturated[1:0], adapt_timed_out,
                     cal_stopped == 4'b1111, state};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            rdata <= '0;
        else if (read) begin
            rdata <= '0;
            case (addr)
                STATUS:       rdata <= status;
                DEAD_ZONE:    rdata <= {6'd0, dead_zone};
                CAL_SAMPLES:  rdata <= cal_samples;
                CAL_TIMEOUT:  rdata <= {8'd0, cal_timeout};
                BLANK:        rdata <= {12'd0, blank};
                ADAPT_LENGTH: rdata <= adapt_length;
                ADAPT_SETTLE: rdata <= adapt_settle;
                PRBS_ERRORS:  rdata <= prbs_errors;
                default:
                    for (int i = 0; i < 7; i++) begin
                        if (addr == CODE_BASE + 5'(i))
                            rdata <= 16'(loop_code[i]);
                        if (addr == OVR_BASE + 5'(i))
                            rdata <= {override[i], 8'd0, override_code[i]};
                    end
            endcase
        end

endmodule
