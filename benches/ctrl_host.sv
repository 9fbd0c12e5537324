// Host around the control logic for the transistor runs, joined to ngspice through d_cosim.
`timescale 1ns/1ps

module ctrl_host #(
    parameter int BAND = 5,
    parameter int TRIM = 63,
    parameter int FAST_EDGES = 230,     // the sequencer ends its preset count one cycle short of release
    parameter real FAST_HALF = 0.2      // ns
) (
    input  logic       ref_clk,
    input  logic       fb4,
    input  logic       wide,
    input  logic       hi,
    input  logic       lo,
    output logic       bias_en,
    output logic       pre,
    output logic       cp_en,
    output logic [3:0] icode,
    output logic [2:0] band,
    output logic [5:0] trim,
    output logic [7:0] p1p2,
    output logic       lock
);

    logic       rst_n;
    logic       fast;
    logic       fast_clk;
    logic       logic_clk;
    logic       ctl_clk;
    logic [2:0] addr;
    logic [7:0] wdata;
    logic       we;
    logic [7:0] rdata;
    logic [2:0] step;

    // RESET AND LOGIC CLOCK
    // The sequencer waits 1 us for the bias and 0.5 us in preset, which the analog circuit needs
    // only about 110 ns of. The logic therefore runs on a fast clock through those waits and
    // stops a few cycles short of release, while the reference source is still held low. The
    // reference then clocks it for the rest, so the release and every later edge are the IP's.
    initial begin
        rst_n = 1'b0;
        fast = 1'b1;
        fast_clk = 1'b0;
        #0.1 rst_n = 1'b1;
        repeat (FAST_EDGES) begin
            #(FAST_HALF) fast_clk = 1'b1;
            #(FAST_HALF) fast_clk = 1'b0;
        end
        fast = 1'b0;
    end

    assign logic_clk = fast ? fast_clk : ref_clk;

    // REGISTER WRITES
    // Band and trim overrides hold the codes that the band search and drift tracker would set.
    always_ff @(negedge ctl_clk or negedge rst_n)
        if (!rst_n) begin
            step <= '0;
            addr <= '0;
            wdata <= '0;
            we <= 1'b0;
        end else begin
            we <= 1'b0;
            if (step != 3'd7)
                step <= step + 3'd1;
            case (step)
                3'd3: begin addr <= 3'd2; wdata <= 8'h80 | 8'(BAND); we <= 1'b1; end
                3'd4: begin addr <= 3'd3; wdata <= 8'h80 | 8'(TRIM); we <= 1'b1; end
                default: addr <= 3'd4;
            endcase
        end

    isarclk_ctrl u_ctrl (
        .ref_clk(logic_clk), .rst_n(rst_n), .ctl_clk(ctl_clk),
        .fb4(fb4), .wide(wide), .hi(hi), .lo(lo),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .bias_en(bias_en), .pre(pre), .cp_en(cp_en),
        .icode(icode), .band(band), .trim(trim), .p1p2(p1p2), .lock(lock)
    );

endmodule
