// Reset test: every output of isarclk_ctrl must be 0 or 1 in reset and after it.
`timescale 1ns/1ps

module tb_reset;

    localparam int OUTPUT_BITS = 34;
    localparam real REF_HALF = 10.0 / 3.0;       // 150 MHz
    localparam real FB4_HALF = 13.3;             // near 37.5 MHz, not locked to the reference

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       fb4 = 1'b0;
    logic       wide = 1'b0;
    logic       hi = 1'b0;
    logic       lo = 1'b0;
    logic [2:0] addr = '0;
    logic [7:0] wdata = '0;
    logic       we = 1'b0;
    logic       ctl_clk;
    logic [7:0] rdata;
    logic       bias_en;
    logic       pre;
    logic       cp_en;
    logic [3:0] icode;
    logic [2:0] band;
    logic [5:0] trim;
    logic [7:0] p1p2;
    logic       lock;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    real                    first_unknown [OUTPUT_BITS];
    logic [15:0]            lfsr = 16'hace1;
    int                     samples = 0;
    bit                     checking = 1'b0;

    isarclk_ctrl dut (.*);

    assign outputs = {ctl_clk, rdata, bias_en, pre, cp_en, icode, band, trim, p1p2, lock};

    // OUTPUT NAMES, IN THE ORDER OF outputs
    function automatic string bit_name(input int i);
        if (i == 0) return "lock";
        if (i < 9) return $sformatf("p1p2[%0d]", i - 1);
        if (i < 15) return $sformatf("trim[%0d]", i - 9);
        if (i < 18) return $sformatf("band[%0d]", i - 15);
        if (i < 22) return $sformatf("icode[%0d]", i - 18);
        if (i == 22) return "cp_en";
        if (i == 23) return "pre";
        if (i == 24) return "bias_en";
        if (i < 33) return $sformatf("rdata[%0d]", i - 25);
        return "ctl_clk";
    endfunction

    // STIMULUS
    always #(REF_HALF) ref_clk = !ref_clk;
    always #(FB4_HALF) fb4 = !fb4;

    always @(posedge ref_clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        wide <= #1 lfsr[0] & lfsr[3];
    end

    always @(negedge ctl_clk) begin
        addr <= addr + 3'd1;
        wdata <= lfsr[15:8];
        // icode, overrides with enable clear and status clears only, so the sequence keeps running
        we <= lfsr[2] && (addr == 3'd0 || addr == 3'd1 || addr == 3'd3);
    end

    initial begin
        #37 hi = 1'b1;
        #1500 hi = 1'b0;
        #800 lo = 1'b1;
        #2000 lo = 1'b0;
    end

    // CHECK AT EVERY REFERENCE FALLING EDGE
    always @(negedge ref_clk)
        if (checking) begin
            samples++;
            for (int i = 0; i < OUTPUT_BITS; i++)
                if ($isunknown(outputs[i]) && !seen_unknown[i]) begin
                    seen_unknown[i] = 1'b1;
                    first_unknown[i] = $realtime;
                end
        end

    // RESET, RUN, RESET IN MID-RUN, RUN
    initial begin
        #2 rst_n = 1'b0;
        #3 checking = 1'b1;
        #195 rst_n = 1'b1;
        #2800 rst_n = 1'b0;
        #101 rst_n = 1'b1;
        #3000;

        for (int i = OUTPUT_BITS - 1; i >= 0; i--)
            if (seen_unknown[i])
                $display("unknown %s at %0.1f ns", bit_name(i), first_unknown[i]);
        $display("samples %0d", samples);
        $display("outputs %0d", OUTPUT_BITS);
        $display("end of reset test");
        $finish;
    end

endmodule
