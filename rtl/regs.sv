module regs (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               write,
    input  logic [4:0]         address,
    input  logic [31:0]        write_data,
    output logic [31:0]        read_data,

    output logic               enable,
    output logic               mode,
    output logic               start,
    output logic               monitor_request,
    output logic [3:0]         nint,
    output logic [15:0]        fraction,
    output logic [3:0]         band_value,
    output logic               band_override,
    output logic [5:0]         idac_full,
    output logic [5:0]         idac_low,
    output logic [2:0]         pump_value,
    output logic               pump_override,
    output logic [5:0]         trim_value,
    output logic               trim_override,
    output logic [15:0]        gain_value,
    output logic               gain_override,
    output logic [7:0]         coarse_step,
    output logic [7:0]         fine_step,
    output logic [15:0]        dead_zone,
    output logic signed [15:0] a1,
    output logic signed [15:0] a2,
    output logic [11:0]        minimum_active,
    output logic [10:0]        gain_thresholds [7],

    input  logic [3:0]         band,
    input  logic [2:0]         cp_trim,
    input  logic [10:0]        gain_total,
    input  logic [5:0]         bb_trim,
    input  logic [15:0]        gain,
    input  logic [15:0]        status,
    input  logic [4:0]         state_code,
    input  logic signed [25:0] covariance_plus,
    input  logic signed [25:0] covariance_minus
);

    localparam logic [4:0] CONTROL = 5'h00;
    localparam logic [4:0] DIVIDER = 5'h01;
    localparam logic [4:0] BAND = 5'h02;
    localparam logic [4:0] IDAC = 5'h03;
    localparam logic [4:0] PUMP = 5'h04;
    localparam logic [4:0] TRIM = 5'h05;
    localparam logic [4:0] GAIN = 5'h06;
    localparam logic [4:0] GAIN_NOW = 5'h07;
    localparam logic [4:0] LMS = 5'h08;
    localparam logic [4:0] REPLICA = 5'h09;
    localparam logic [4:0] MONITOR = 5'h0a;
    localparam logic [4:0] PUMP_TABLE = 5'h0c;
    localparam logic [4:0] STATUS = 5'h10;
    localparam logic [4:0] MONITOR_PLUS = 5'h11;
    localparam logic [4:0] MONITOR_MINUS = 5'h12;

    // poles of the nominal loop's error transfer, 14 fractional bits
    localparam logic signed [15:0] A1_RESET = -16'sd31644;
    localparam logic signed [15:0] A2_RESET = 16'sd15271;

    `include "gain_table.svh"

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            enable          <= 1'b0;
            mode            <= 1'b0;
            start           <= 1'b0;
            monitor_request <= 1'b0;
            nint            <= 4'd14;
            fraction        <= 16'd26214;
            band_value      <= 4'd8;
            band_override   <= 1'b0;
            idac_full       <= 6'd40;
            idac_low        <= 6'd56;
            pump_value      <= 3'd3;
            pump_override   <= 1'b0;
            trim_value      <= 6'd32;
            trim_override   <= 1'b0;
            gain_value      <= 16'd43520;
            gain_override   <= 1'b0;
            coarse_step     <= 8'd48;
            fine_step       <= 8'd6;
            dead_zone       <= 16'd512;
            a1              <= A1_RESET;
            a2              <= A2_RESET;
            minimum_active  <= 12'd1024;
            gain_thresholds[0] <= GAIN_THRESHOLD_0;
            gain_thresholds[1] <= GAIN_THRESHOLD_1;
            gain_thresholds[2] <= GAIN_THRESHOLD_2;
            gain_thresholds[3] <= GAIN_THRESHOLD_3;
            gain_thresholds[4] <= GAIN_THRESHOLD_4;
            gain_thresholds[5] <= GAIN_THRESHOLD_5;
            gain_thresholds[6] <= GAIN_THRESHOLD_6;
        end else begin
            start           <= 1'b0;
            monitor_request <= 1'b0;

            if (write) begin
                case (address)
                    CONTROL: begin
                        enable          <= write_data[0];
                        mode            <= write_data[1];
                        start           <= write_data[2];
                        monitor_request <= write_data[3];
                    end
                    DIVIDER: begin
                        nint     <= write_data[3:0];
                        fraction <= write_data[31:16];
                    end
                    BAND: begin
                        band_value    <= write_data[3:0];
                        band_override <= write_data[4];
                    end
                    IDAC: begin
                        idac_full <= write_data[5:0];
                        idac_low  <= write_data[13:8];
                    end
                    PUMP: begin
                        pump_value    <= write_data[2:0];
                        pump_override <= write_data[3];
                    end
                    TRIM: begin
                        trim_value    <= write_data[5:0];
                        trim_override <= write_data[6];
                    end
                    GAIN: begin
                        gain_value    <= write_data[15:0];
                        gain_override <= write_data[16];
                    end
                    LMS: begin
                        coarse_step <= write_data[7:0];
                        fine_step   <= write_data[15:8];
                        dead_zone   <= write_data[31:16];
                    end
                    REPLICA: begin
                        a1 <= write_data[15:0];
                        a2 <= write_data[31:16];
                    end
                    MONITOR: minimum_active <= write_data[11:0];
                    PUMP_TABLE: begin
                        gain_thresholds[0] <= write_data[10:0];
                        gain_thresholds[1] <= write_data[26:16];
                    end
                    PUMP_TABLE + 5'd1: begin
                        gain_thresholds[2] <= write_data[10:0];
                        gain_thresholds[3] <= write_data[26:16];
                    end
                    PUMP_TABLE + 5'd2: begin
                        gain_thresholds[4] <= write_data[10:0];
                        gain_thresholds[5] <= write_data[26:16];
                    end
                    PUMP_TABLE + 5'd3: gain_thresholds[6] <= write_data[10:0];
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (address)
            CONTROL:            read_data = {30'd0, mode, enable};
            DIVIDER:            read_data = {fraction, 12'd0, nint};
            BAND:               read_data = {20'd0, band, 3'd0, band_override, band_value};
            IDAC:               read_data = {18'd0, idac_low, 2'd0, idac_full};
            PUMP:               read_data = {5'd0, gain_total, 5'd0, cp_trim, 4'd0, pump_override, pump_value};
            TRIM:               read_data = {18'd0, bb_trim, 1'b0, trim_override, trim_value};
            GAIN:               read_data = {15'd0, gain_override, gain_value};
            GAIN_NOW:           read_data = {16'd0, gain};
            LMS:                read_data = {dead_zone, fine_step, coarse_step};
            REPLICA:            read_data = {a2, a1};
            MONITOR:            read_data = {20'd0, minimum_active};
            PUMP_TABLE:         read_data = {5'd0, gain_thresholds[1], 5'd0, gain_thresholds[0]};
            PUMP_TABLE + 5'd1:  read_data = {5'd0, gain_thresholds[3], 5'd0, gain_thresholds[2]};
            PUMP_TABLE + 5'd2:  read_data = {5'd0, gain_thresholds[5], 5'd0, gain_thresholds[4]};
            PUMP_TABLE + 5'd3:  read_data = {21'd0, gain_thresholds[6]};
            STATUS:             read_data = {11'd0, state_code, status};
            MONITOR_PLUS:       read_data = 32'(covariance_plus);
            MONITOR_MINUS:      read_data = 32'(covariance_minus);
            default:            read_data = '0;
        endcase
    end

endmodule
