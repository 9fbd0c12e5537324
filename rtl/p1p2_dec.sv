// P1/P2 word of the divider chain for ratio n, handed to the fb4 domain.
`timescale 1ns/1ps

module p1p2_dec (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] n,
    input  logic       fb4,
    input  logic       fb_rst_n,
    output logic [7:0] p1p2,          // fb4 domain
    output logic       valid,         // n within 2 to 31
    output logic       ready          // word in force is that of n, no transfer pending; low for a rejected n
);

    localparam logic [7:0] WORD_RESET = 8'h30;   // n = 12

    logic [7:0] word;
    logic [7:0] word_hold;
    logic       request;
    logic       ack_meta;
    logic       ack_sync;
    logic       busy;
    logic       request_meta;
    logic       request_sync;
    logic       ack;

    // DECODER
    always_comb begin
        valid = n >= 8'd2 && n <= 8'd31;
        if (n >= 8'd16)
            word = {1'b1, n[3], 1'b0, n[2], 1'b0, n[1], 1'b0, n[0]};
        else if (n >= 8'd8)
            word = {2'b00, 1'b1, n[2], 1'b0, n[1], 1'b0, n[0]};
        else if (n >= 8'd4)
            word = {4'b0000, 1'b1, n[1], 1'b0, n[0]};
        else
            word = {6'b000000, 1'b1, n[0]};
    end

    // REQUEST SIDE
    assign busy = request != ack_sync;
    assign ready = !busy && valid && word_hold == word;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            word_hold <= WORD_RESET;
            request <= 1'b0;
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
        end else begin
            ack_meta <= ack;
            ack_sync <= ack_meta;
            if (!busy && valid && word != word_hold) begin
                word_hold <= word;
                request <= !request;
            end
        end

    // WORD REGISTER IN THE FB4 DOMAIN
    // word_hold is left alone until the acknowledge returns, so it is stable when loaded here.
    always_ff @(posedge fb4 or negedge fb_rst_n)
        if (!fb_rst_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            ack <= 1'b0;
            p1p2 <= WORD_RESET;
        end else begin
            request_meta <= request;
            request_sync <= request_meta;
            if (request_sync != ack) begin
                p1p2 <= word_hold;
                ack <= request_sync;
            end
        end

endmodule
