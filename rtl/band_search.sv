// Ring band search on the fb4 count with vctrl held at the preset.
`timescale 1ns/1ps

module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic [7:0] count,
    output logic [2:0] band,
    output logic       done,
    output logic       cal_fail
);

    localparam int SETTLE_CYCLES = 32;           // ring, divider and count synchroniser after a band change
    localparam int WINDOW_CYCLES = 128;          // 256 reference cycles
    localparam logic [8:0] TARGET = 9'd64;       // fb4 edges in the window, for every n
    localparam logic [8:0] FAIL_MARGIN = 9'd5;

    typedef enum logic [1:0] {IDLE, SETTLE, MEASURE} state_t;

    state_t     state;
    logic [7:0] timer;
    logic [7:0] start_count;
    logic [1:0] trial;
    logic [2:0] last_band;
    logic [8:0] last_distance;
    logic [7:0] measured;
    logic       slow;
    logic [8:0] distance;
    logic [2:0] sar_band;
    logic [2:0] final_band;
    logic [8:0] final_distance;
    logic       final_slow;
    logic       last_slow;
    logic       at_end;

    // TRIAL RESULT
    assign measured = count - start_count;
    assign slow = {1'b0, measured} < TARGET;
    assign distance = slow ? TARGET - {1'b0, measured} : {1'b0, measured} - TARGET;

    // Binary trials from band 4: a slow count keeps the bit under trial and the next bit is set.
    always_comb
        case (trial)
            2'd0: sar_band = {slow, 2'b10};
            2'd1: sar_band = {band[2], slow, 1'b1};
            default: sar_band = band;
        endcase

    assign at_end = (slow && band == 3'd7) || (!slow && band == 3'd0);

    // NEARER OF THE BRACKETING BANDS
    always_comb begin
        if (trial == 2'd3 && distance >= last_distance) begin
            final_band = last_band;
            final_distance = last_distance;
            final_slow = last_slow;
        end else begin
            final_band = band;
            final_distance = distance;
            final_slow = slow;
        end
    end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            band <= 3'd4;
            done <= 1'b0;
            cal_fail <= 1'b0;
            timer <= '0;
            start_count <= '0;
            trial <= '0;
            last_band <= '0;
            last_distance <= '0;
            last_slow <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (!done) begin
                        band <= 3'd4;
                        trial <= '0;
                        cal_fail <= 1'b0;
                        timer <= '0;
                        state <= SETTLE;
                    end

                SETTLE:
                    if (timer == 8'(SETTLE_CYCLES - 1)) begin
                        start_count <= count;
                        timer <= '0;
                        state <= MEASURE;
                    end else
                        timer <= timer + 8'd1;

                MEASURE:
                    if (timer == 8'(WINDOW_CYCLES - 1)) begin
                        timer <= '0;
                        if (trial < 2'd2) begin
                            band <= sar_band;
                            trial <= trial + 2'd1;
                            state <= SETTLE;
                        end else if (trial == 2'd2 && !at_end) begin
                            last_band <= band;
                            last_distance <= distance;
                            last_slow <= slow;
                            band <= slow ? band + 3'd1 : band - 3'd1;
                            trial <= 2'd3;
                            state <= SETTLE;
                        end else begin
                            band <= final_band;
                            cal_fail <= final_distance > FAIL_MARGIN
                                && ((final_band == 3'd7 && final_slow) || (final_band == 3'd0 && !final_slow));
                            done <= 1'b1;
                            state <= IDLE;
                        end
                    end else
                        timer <= timer + 8'd1;

                default:
                    state <= IDLE;
            endcase
        end

endmodule
