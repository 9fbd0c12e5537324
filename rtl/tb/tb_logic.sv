// Logic testbench: isarclk_ctrl closed around the real-number model, one case a run.
`timescale 1ns/1ps

module tb_logic;

    localparam real REF_HALF = 10.0 / 3.0;       // 150 MHz
    localparam real RESET_END = 100.0;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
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
    logic       fb;
    logic       fb4;
    logic       wide;
    logic       hi;
    logic       lo;

    int  n_first = 12;
    int  n_second = 0;
    real stop_us = 25.0;
    real action_us = 1.0;
    real hold_us = 2.0;
    real slip_ns = 140.0;
    real drift_pct = 0.0;
    real end_ns;
    real vctrl;

    isarclk_ctrl dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .ctl_clk(ctl_clk), .fb4(fb4), .wide(wide), .hi(hi), .lo(lo),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .bias_en(bias_en), .pre(pre), .cp_en(cp_en), .icode(icode), .band(band), .trim(trim),
        .p1p2(p1p2), .lock(lock)
    );

    isarclk_model model (
        .ref_clk(ref_clk), .bias_en(bias_en), .pre(pre), .cp_en(cp_en), .icode(icode), .band(band),
        .trim(trim), .p1p2(p1p2), .fb(fb), .fb4(fb4), .wide(wide), .hi(hi), .lo(lo), .vctrl(vctrl)
    );

    always #(REF_HALF) ref_clk = !ref_clk;

    // The model checks the phase error and slips for as long as lock is claimed.
    always @* model.lock_claimed = lock;

    // EVENT LOG
    always @(dut.u_seq.state) $display("state %0.3f %0d", $realtime, dut.u_seq.state);
    always @(lock) $display("lock %0.3f %0d", $realtime, lock);
    always @(band) $display("band %0.3f %0d", $realtime, band);
    always @(trim) $display("trim %0.3f %0d", $realtime, trim);
    always @(pre) $display("pre %0.3f %0d", $realtime, pre);
    always @(cp_en) $display("cp_en %0.3f %0d", $realtime, cp_en);
    always @(bias_en) $display("bias_en %0.3f %0d", $realtime, bias_en);
    always @(icode) $display("icode %0.3f %0d", $realtime, icode);
    always @(p1p2) $display("p1p2 %0.3f %0d", $realtime, p1p2);
    always @(dut.cal_fail) $display("cal_fail %0.3f %0d", $realtime, dut.cal_fail);
    always @(rst_n) $display("rst_n %0.3f %0d", $realtime, rst_n);

    always #250 $display("vctrl %0.3f %0.4f", $realtime, vctrl);

    // REGISTER PORT
    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge ctl_clk);
        addr = address;
        wdata = data;
        we = 1'b1;
        @(negedge ctl_clk);
        we = 1'b0;
        $display("write %0.3f %0d %0d", $realtime, address, data);
    endtask

    task automatic read_register(input logic [2:0] address);
        @(negedge ctl_clk);
        addr = address;
        we = 1'b0;
        @(negedge ctl_clk);
        $display("read %0.3f %0d %0d", $realtime, address, rdata);
    endtask

    task automatic read_all;
        for (int a = 0; a < 8; a++)
            read_register(3'(a));
    endtask

    task automatic wait_lock(input real limit_us);
        while (!lock && $realtime < limit_us * 1000.0)
            @(posedge ctl_clk);
    endtask

    task automatic outputs_now(input string label);
        $display("outputs %s %0.3f bias_en=%0d pre=%0d cp_en=%0d icode=%0d band=%0d trim=%0d p1p2=%0d lock=%0d",
                 label, $realtime, bias_en, pre, cp_en, icode, band, trim, p1p2, lock);
    endtask

    // CASE
    initial begin
        string action;
        if (!$value$plusargs("action=%s", action))
            action = "lock";
        void'($value$plusargs("n=%d", n_first));
        void'($value$plusargs("n_second=%d", n_second));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("action_us=%f", action_us));
        void'($value$plusargs("hold_us=%f", hold_us));
        void'($value$plusargs("drift_pct=%f", drift_pct));
        $display("case action=%s n=%0d n_second=%0d stop_us=%0.2f", action, n_first, n_second, stop_us);

        #2 rst_n = 1'b0;
        #50 outputs_now("in_reset");
        #(RESET_END - 52.0) rst_n = 1'b1;

        // The register port takes writes once the reset synchroniser has released.
        #100;
        if (n_first != 12)
            write_register(3'd0, 8'(n_first));

        end_ns = stop_us * 1000.0;
        if (action == "lock") begin
            wait_lock(stop_us);
            if (lock && $realtime + hold_us * 1000.0 < end_ns)
                end_ns = $realtime + hold_us * 1000.0;
        end else begin
            wait_lock(stop_us);
            if (lock) begin
                #(action_us * 1000.0);
                if (action == "n_change")
                    write_register(3'd0, 8'(n_second));
                else if (action == "drift") begin
                    // Ramp the ring offset over 16 us, slowly enough for the loop to follow.
                    $display("offset %0.3f 1", $realtime);
                    for (int step = 1; step <= 200; step++) begin
                        model.ring_offset_pct = drift_pct * step / 200.0;
                        #80;
                    end
                end else if (action == "slip") begin
                    // Hold the ring 5% fast for about 140 ns, so the phase walks through one
                    // reference period. A dropped fb edge alone is re-paired by the tri-state PFD
                    // within a cycle and shows a single wide cycle.
                    $display("model_slips %0.3f %0d", $realtime, model.check.slips);
                    $display("slip %0.3f 1", $realtime);
                    model.ring_hold_hz = 2.0 * n_first * 150.0e6 * 1.05;
                    #(slip_ns);
                    model.ring_hold_hz = 0.0;
                    $display("slip %0.3f 0", $realtime);
                end else if (action == "illegal_n") begin
                    write_register(3'd0, 8'd13);
                    read_register(3'd0);
                    read_register(3'd4);
                    write_register(3'd0, 8'd7);
                    write_register(3'd0, 8'd255);
                    read_register(3'd0);
                    read_register(3'd4);
                    outputs_now("after_illegal");
                    write_register(3'd4, 8'h10);
                    read_register(3'd4);
                end else if (action == "reset_mid") begin
                    rst_n = 1'b0;
                    #50 outputs_now("in_reset");
                    #50 rst_n = 1'b1;
                end else if (action == "registers") begin
                    read_all();
                    write_register(3'd1, 8'h80 | 8'd11);
                    read_register(3'd1);
                    read_register(3'd5);
                    outputs_now("icode_forced");
                    write_register(3'd1, 8'd11);
                    read_register(3'd1);
                    read_register(3'd5);
                    outputs_now("icode_released");
                    write_register(3'd2, 8'h80 | 8'(band ^ 3'd1));
                    read_register(3'd2);
                    read_register(3'd5);
                    outputs_now("band_forced");
                    write_register(3'd2, 8'h00);
                    write_register(3'd3, 8'h80 | 8'd17);
                    read_register(3'd3);
                    read_register(3'd6);
                    outputs_now("trim_forced");
                    write_register(3'd3, 8'd32);
                    read_register(3'd3);
                    read_register(3'd4);
                    write_register(3'd4, 8'h12);
                    read_register(3'd4);
                    write_register(3'd7, 8'h01);
                    read_register(3'd7);
                    outputs_now("restarted");
                end
            end
        end

        while ($realtime < end_ns)
            @(posedge ctl_clk);
        outputs_now("final");
        $display("vctrl %0.3f %0.4f", $realtime, vctrl);
        read_all();
        $display("model_slips %0.3f %0d", $realtime, model.check.slips);
        $display("end %0.3f", $realtime);
        $finish;
    end

endmodule
