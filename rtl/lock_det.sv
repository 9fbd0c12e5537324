// Lock and loss-of-lock detector on the PFD wide flag, with the fb4 count as a guard.
`timescale 1ns/1ps

module lock_det (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       wide,
    input  logic [7:0] count,
    output logic       lock,
    output logic       loss           // one cycle when lock is lost
);

    localparam logic [6:0] LOCK_CYCLES = 7'd64;      // reference cycles without wide
    localparam int WINDOW_CYCLES = 128;              // 256 reference cycles
    localparam logic [8:0] TARGET = 9'd64;
    localparam logic [8:0] GUARD_MARGIN = 9'd2;

    logic [1:0] wide_rise_sync;
    logic [1:0] wide_fall_sync;
    logic       wide_older;
    logic       wide_newer;
    logic [6:0] clean;
    logic [6:0] clean_next;
    logic [5:0] history;
    logic [7:0] history_next;
    logic [3:0] wide_cycles;
    logic [6:0] timer;
    logic [7:0] start_count;
    logic [7:0] measured;
    logic [8:0] distance;
    logic       guard_ok;
    logic       guard_next;

    // WIDE SAMPLING
    // wide comes from a flop clocked by the delayed fb, so it is asynchronous to ctl_clk while
    // the loop acquires. Two flops on each edge of ctl_clk synchronise it. ctl_clk toggles on
    // every reference rising edge, so the two chains together take every reference cycle, and
    // the rising-edge logic reads the pair sampled three and four reference cycles back.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            wide_rise_sync <= '0;
        else
            wide_rise_sync <= {wide_rise_sync[0], wide};

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            wide_fall_sync <= '0;
        else
            wide_fall_sync <= {wide_fall_sync[0], wide};

    assign wide_older = wide_rise_sync[1];
    assign wide_newer = wide_fall_sync[1];
    assign history_next = {history[5:0], wide_older, wide_newer};

    always_comb begin
        wide_cycles = '0;
        for (int i = 0; i < 8; i++)
            wide_cycles = wide_cycles + {3'b000, history_next[i]};
    end

    always_comb
        if (wide_newer)
            clean_next = '0;
        else if (wide_older)
            clean_next = 7'd1;
        else if (clean >= LOCK_CYCLES - 7'd2)
            clean_next = LOCK_CYCLES;
        else
            clean_next = clean + 7'd2;

    // COUNT GUARD
    assign measured = count - start_count;
    assign distance = {1'b0, measured} >= TARGET ? {1'b0, measured} - TARGET : TARGET - {1'b0, measured};
    assign guard_next = timer == 7'(WINDOW_CYCLES - 1) ? distance <= GUARD_MARGIN : guard_ok;

    // DETECTOR
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            clean <= '0;
            history <= '0;
            timer <= '0;
            start_count <= '0;
            guard_ok <= 1'b1;
            lock <= 1'b0;
            loss <= 1'b0;
        end else if (!enable) begin
            clean <= '0;
            history <= '0;
            timer <= '0;
            start_count <= count;
            guard_ok <= 1'b1;
            lock <= 1'b0;
            loss <= 1'b0;
        end else begin
            history <= history_next[5:0];
            clean <= clean_next;
            guard_ok <= guard_next;
            timer <= timer + 7'd1;
            if (timer == 7'(WINDOW_CYCLES - 1))
                start_count <= count;

            loss <= 1'b0;
            if (lock) begin
                if (wide_cycles >= 4'd2 || !guard_next) begin
                    lock <= 1'b0;
                    loss <= 1'b1;
                    clean <= '0;
                end
            end else if (clean_next == LOCK_CYCLES && guard_next)
                lock <= 1'b1;
        end

endmodule
