`timescale 1ps/1ps

module trimreg_reset_tb;

    // times in ps
    localparam int HALF = 5000;
    localparam int GRID = 500;

    localparam int RESETS = 150;
    localparam int MAX_REPORTS = 20;

    logic       CLK;
    logic       RST_N;
    logic [4:0] FUSE;
    logic       TEST_EN;
    logic [4:0] TEST_CODE;
    wire  [4:0] TRIM;
    wire        FUSE_READ;
    wire        READY;

    wraref_trimreg dut (
        .CLK(CLK), .RST_N(RST_N), .FUSE(FUSE), .TEST_EN(TEST_EN), .TEST_CODE(TEST_CODE),
        .TRIM(TRIM), .FUSE_READ(FUSE_READ), .READY(READY)
    );

    integer seed;
    bit     clk_on;
    bit     clk_run;
    bit     sampling;
    int     samples;
    int     unknown_outputs;
    int     reported;

    function automatic int unsigned rnd(input int unsigned n);
        int unsigned r;
        r = $unsigned($random(seed));
        return r % n;
    endfunction

    // CLK stays X until clk_on, as before the clock source has started at power-up.
    initial begin
        CLK = 1'bx;
        forever begin
            #(HALF);
            if (clk_on) begin
                if (CLK === 1'b1) CLK = 1'b0;
                else if (CLK !== 1'b0) CLK = 1'b0;
                else if (clk_run) CLK = 1'b1;
            end
        end
    end

    task automatic sample(input string where);
        logic [6:0] outs;
        int n;
        outs = {TRIM, FUSE_READ, READY};
        samples = samples + 1;
        n = 0;
        for (int b = 0; b < 7; b++) if (outs[b] !== 1'b0 && outs[b] !== 1'b1) n = n + 1;
        if (n > 0) begin
            unknown_outputs = unknown_outputs + n;
            if (reported < MAX_REPORTS) begin
                reported = reported + 1;
                $display("# unknown at %0t ps (%s): TRIM %b FUSE_READ %b READY %b", $time, where, TRIM, FUSE_READ, READY);
            end
        end
    endtask

    // sampling grid
    initial begin
        #(GRID / 2);
        forever begin
            if (sampling) sample("grid");
            #(GRID);
        end
    end

    // inputs change only at 600 ps past a whole ns, which keeps them off the clock edges and
    // the sampling grid (250 ps past every 500 ps).
    task automatic to_ns(input int ns_later);
        time now, target;
        now = $time;
        target = (now / 1000 + ns_later) * 1000 + 600;
        if (target <= now) target = target + 1000;
        #(target - now);
    endtask

    task automatic to_cycle_slot(input int cycles);
        time now;
        int ns;
        now = $time;
        ns = (now / (2 * HALF) + cycles) * 10 + 1 + rnd(4) + 5 * rnd(2);
        if (ns * 1000 + 600 <= now) ns = ns + 10;
        #(ns * 1000 + 600 - now);
    endtask

    // outputs may be unknown until RST_N is first asserted, so sampling starts there.
    task automatic set_rst(input logic v, input string where);
        RST_N = v;
        if (v === 1'b0) sampling = 1'b1;
        #100 sample(where);
    endtask

    task automatic set_test(input logic en, input logic [4:0] code);
        TEST_EN = en;
        TEST_CODE = code;
        #100 sample("TEST_EN/TEST_CODE change");
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        samples = 0; unknown_outputs = 0; reported = 0;
        sampling = 1'b0;
        clk_on = 1'b0;
        clk_run = 1'b1;

        // RST_N is unknown during the supply ramp, while the fuse sense and the tied test
        // pins are known from the start.
        RST_N = 1'bx;
        FUSE = 5'b01101;
        TEST_EN = 1'b0;
        TEST_CODE = 5'b00000;

        // power-on reset before the clock starts
        to_ns(3);  set_rst(1'b0, "first RST_N fall, CLK unknown");
        to_ns(10);
        clk_on = 1'b1;
        to_cycle_slot(4);  set_rst(1'b1, "RST_N release");

        // full read with TEST_EN
        to_cycle_slot(5);  set_test(1'b1, 5'b00111);
        to_cycle_slot(1);  set_test(1'b0, 5'b00111);
        to_cycle_slot(12);
        if (READY !== 1'b1) $display("# READY not high after the first read");

        // resets after READY and mid-read
        set_rst(1'b0, "RST_N fall after READY");
        to_cycle_slot(1);  set_rst(1'b1, "RST_N release");
        to_cycle_slot(6);  set_rst(1'b0, "RST_N fall mid-read");
        to_ns(2);          set_rst(1'b1, "RST_N release");
        to_cycle_slot(14);

        // clock stopped after READY
        clk_run = 1'b0;
        to_cycle_slot(3);  set_test(1'b1, 5'b11010);
        to_cycle_slot(2);  set_test(1'b0, 5'b11010);
        to_cycle_slot(2);  set_rst(1'b0, "RST_N fall, clock stopped");
        to_cycle_slot(3);  set_rst(1'b1, "RST_N release, clock stopped");
        to_cycle_slot(3);  set_test(1'b1, 5'b00001);
        to_cycle_slot(1);  set_test(1'b0, 5'b00001);
        to_cycle_slot(1);
        clk_run = 1'b1;
        to_cycle_slot(14);

        // random resets
        for (int i = 0; i < RESETS; i++) begin
            FUSE = rnd(32);
            to_cycle_slot(rnd(2));  set_rst(1'b0, "RST_N fall");
            if (rnd(2) == 0) begin to_ns(1 + rnd(3)); end else to_cycle_slot(1 + rnd(3));
            set_rst(1'b1, "RST_N release");
            to_cycle_slot(rnd(16));
            if (rnd(3) == 0) set_test(rnd(2), rnd(32));
        end
        to_cycle_slot(2);

        // figures
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("samples = %0d", samples);
        $display("register_reset_tb: done");
        $finish(0);
    end

endmodule
