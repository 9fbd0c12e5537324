// Tail-trim drift tracker on the vctrl window comparator.
`timescale 1ns/1ps

module drift (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       hi,             // asynchronous, vctrl above the window
    input  logic       lo,             // asynchronous, vctrl below the window
    output logic [5:0] trim,
    output logic       saturated
);

    localparam logic [5:0] TRIM_MID = 6'd32;
    localparam logic [6:0] DEBOUNCE_CYCLES = 7'd64;  // 0.85 us of a steady comparator
    localparam logic [8:0] STEP_CYCLES = 9'd300;     // 4 us between steps

    logic       hi_meta;
    logic       hi_sync;
    logic       lo_meta;
    logic       lo_sync;
    logic [6:0] hi_run;
    logic [6:0] lo_run;
    logic [8:0] timer;
    logic       step_ready;

    // SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hi_meta <= 1'b0;
            hi_sync <= 1'b0;
            lo_meta <= 1'b0;
            lo_sync <= 1'b0;
        end else begin
            hi_meta <= hi;
            hi_sync <= hi_meta;
            lo_meta <= lo;
            lo_sync <= lo_meta;
        end

    assign step_ready = timer == STEP_CYCLES;

    // TRACKING
    // A high vctrl means the ring is slow at this trim, so the trim goes up.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hi_run <= '0;
            lo_run <= '0;
            timer <= '0;
            trim <= TRIM_MID;
            saturated <= 1'b0;
        end else if (!enable) begin
            hi_run <= '0;
            lo_run <= '0;
            timer <= '0;
            trim <= TRIM_MID;
            saturated <= 1'b0;
        end else begin
            hi_run <= !hi_sync ? '0 : hi_run == DEBOUNCE_CYCLES ? hi_run : hi_run + 7'd1;
            lo_run <= !lo_sync ? '0 : lo_run == DEBOUNCE_CYCLES ? lo_run : lo_run + 7'd1;
            if (!step_ready)
                timer <= timer + 9'd1;

            if (step_ready && hi_run == DEBOUNCE_CYCLES && !lo_sync) begin
                timer <= '0;
                if (trim == 6'd63)
                    saturated <= 1'b1;
                else begin
                    trim <= trim + 6'd1;
                    saturated <= 1'b0;
                end
            end else if (step_ready && lo_run == DEBOUNCE_CYCLES && !hi_sync) begin
                timer <= '0;
                if (trim == 6'd0)
                    saturated <= 1'b1;
                else begin
                    trim <= trim - 6'd1;
                    saturated <= 1'b0;
                end
            end
        end

endmodule
