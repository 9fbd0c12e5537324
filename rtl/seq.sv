// Start-up sequencer: bias, vctrl preset, band search, release and tracking.
`timescale 1ns/1ps

module seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       word_ready,
    input  logic       band_override,
    input  logic       search_done,
    input  logic       cal_fail,
    output logic       bias_en,
    output logic       pre,
    output logic       cp_en,
    output logic       search_run,
    output logic       track,
    output logic [2:0] state
);

    localparam logic [6:0] BIAS_CYCLES = 7'd75;      // 1 us for the bias generator
    localparam logic [6:0] PRESET_CYCLES = 7'd38;    // 0.5 us for vctrl to reach vpre

    localparam logic [2:0] OFF = 3'd0;
    localparam logic [2:0] BIAS = 3'd1;
    localparam logic [2:0] PRESET = 3'd2;
    localparam logic [2:0] SEARCH = 3'd3;
    localparam logic [2:0] TRACK = 3'd4;
    localparam logic [2:0] FAIL = 3'd5;

    logic [2:0] state_next;
    logic [6:0] timer;
    logic       timer_clear;

    // NEXT STATE
    always_comb begin
        state_next = state;
        timer_clear = 1'b0;
        case (state)
            OFF:
                state_next = BIAS;
            BIAS:
                if (timer == BIAS_CYCLES - 7'd1)
                    state_next = PRESET;
            PRESET:
                if (timer >= PRESET_CYCLES - 7'd1 && word_ready)
                    state_next = band_override ? TRACK : SEARCH;
            SEARCH:
                if (search_done)
                    state_next = cal_fail ? FAIL : TRACK;
            TRACK, FAIL: ;
            default:
                state_next = OFF;
        endcase

        // Every accepted new n goes back to the preset, with trim at mid-code and a new search.
        if (restart && state != OFF && state != BIAS)
            state_next = PRESET;
        if (state_next != state || (restart && state_next == PRESET))
            timer_clear = 1'b1;
    end

    // STATE AND OUTPUTS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= OFF;
            timer <= '0;
            bias_en <= 1'b0;
            pre <= 1'b1;
            cp_en <= 1'b0;
            search_run <= 1'b0;
            track <= 1'b0;
        end else begin
            state <= state_next;
            if (timer_clear)
                timer <= '0;
            else if (timer != 7'h7f)
                timer <= timer + 7'd1;
            bias_en <= state_next != OFF;
            pre <= state_next != TRACK;
            cp_en <= state_next == TRACK;
            search_run <= state_next == SEARCH;
            track <= state_next == TRACK;
        end

endmodule
