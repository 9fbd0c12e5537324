// Gray-coded count of fb4 rising edges, read in the ctl_clk domain.
`timescale 1ns/1ps

module fb_count (
    input  logic       fb4,
    input  logic       fb_rst_n,
    input  logic       clk,
    input  logic       rst_n,
    output logic [7:0] count
);

    logic [7:0] binary;
    logic [7:0] binary_next;
    logic [7:0] gray;
    logic [7:0] gray_meta;
    logic [7:0] gray_sync;

    // FB4 DOMAIN
    assign binary_next = binary + 8'd1;

    // The Gray value is a register of its own, so a single bit changes at each fb4 edge
    // and a sample taken at any moment is one of two neighbouring counts.
    always_ff @(posedge fb4 or negedge fb_rst_n)
        if (!fb_rst_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary_next;
            gray <= binary_next ^ (binary_next >> 1);
        end

    // CTL_CLK DOMAIN
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end

    always_comb
        for (int i = 0; i < 8; i++)
            count[i] = ^(gray_sync >> i);

endmodule
