// Register block on the synchronous ctl_clk port.
`timescale 1ns/1ps

module regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    input  logic       lock,
    input  logic       loss,
    input  logic       cal_fail,
    input  logic       trim_saturated,
    input  logic [2:0] band,
    input  logic [5:0] trim,
    input  logic [3:0] table_icode,
    input  logic [2:0] state,
    output logic [7:0] n,
    output logic [3:0] icode,           // the table's code for the band in force, or the override
    output logic       band_override,
    output logic [2:0] band_forced,
    output logic       trim_override,
    output logic [5:0] trim_forced,
    output logic       restart          // one cycle, on an accepted new n or a write of control bit 0
);

    localparam logic [2:0] ADDR_N = 3'd0;
    localparam logic [2:0] ADDR_ICODE_OVERRIDE = 3'd1;
    localparam logic [2:0] ADDR_BAND_OVERRIDE = 3'd2;
    localparam logic [2:0] ADDR_TRIM_OVERRIDE = 3'd3;
    localparam logic [2:0] ADDR_STATUS = 3'd4;
    localparam logic [2:0] ADDR_BAND = 3'd5;
    localparam logic [2:0] ADDR_TRIM = 3'd6;
    localparam logic [2:0] ADDR_CONTROL = 3'd7;

    localparam logic [7:0] N_MIN = 8'd8;
    localparam logic [7:0] N_MAX = 8'd12;

    logic       icode_override;
    logic [3:0] icode_forced;
    logic       loss_sticky;
    logic       n_rejected;
    logic       n_legal;

    assign n_legal = wdata >= N_MIN && wdata <= N_MAX;

    // WRITES
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            n <= 8'd12;
            icode <= 4'd4;
            icode_override <= 1'b0;
            icode_forced <= 4'd4;
            band_override <= 1'b0;
            band_forced <= 3'd0;
            trim_override <= 1'b0;
            trim_forced <= 6'd32;
            loss_sticky <= 1'b0;
            n_rejected <= 1'b0;
            restart <= 1'b0;
        end else begin
            restart <= 1'b0;
            // Registered, so the DAC switches see one change as the band settles.
            icode <= icode_override ? icode_forced : table_icode;
            if (we)
                case (addr)
                    ADDR_N:
                        if (!n_legal)
                            n_rejected <= 1'b1;
                        else if (wdata != n) begin
                            n <= wdata;
                            restart <= 1'b1;
                        end
                    ADDR_ICODE_OVERRIDE: begin
                        icode_override <= wdata[7];
                        icode_forced <= wdata[3:0];
                    end
                    ADDR_BAND_OVERRIDE: begin
                        band_override <= wdata[7];
                        band_forced <= wdata[2:0];
                    end
                    ADDR_TRIM_OVERRIDE: begin
                        trim_override <= wdata[7];
                        trim_forced <= wdata[5:0];
                    end
                    ADDR_STATUS: begin
                        if (wdata[1])
                            loss_sticky <= 1'b0;
                        if (wdata[4])
                            n_rejected <= 1'b0;
                    end
                    ADDR_CONTROL:
                        restart <= wdata[0];
                    default: ;
                endcase

            if (loss)
                loss_sticky <= 1'b1;
        end

    // READS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            rdata <= '0;
        else
            case (addr)
                ADDR_N: rdata <= n;
                ADDR_ICODE_OVERRIDE: rdata <= {icode_override, 3'b000, icode_forced};
                ADDR_BAND_OVERRIDE: rdata <= {band_override, 4'b0000, band_forced};
                ADDR_TRIM_OVERRIDE: rdata <= {trim_override, 1'b0, trim_forced};
                ADDR_STATUS: rdata <= {3'b000, n_rejected, trim_saturated, cal_fail, loss_sticky, lock};
                ADDR_BAND: rdata <= {icode, 1'b0, band};
                ADDR_TRIM: rdata <= {2'b00, trim};
                ADDR_CONTROL: rdata <= {1'b0, state, 4'b0000};
                default: rdata <= '0;
            endcase

endmodule
