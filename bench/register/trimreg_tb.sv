`timescale 1ps/1ps

module trimreg_tb;

    // times in ps
    localparam int HALF = 5000;
    localparam int SLOT_MIN = 300;
    localparam int SLOT_MAX = 4300;
    localparam int SAMPLE_BEFORE = 500;
    localparam int ASYNC_CHECK = 100;

    localparam int RESETS = 700;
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
    bit     clk_run;
    bit     checking;

    function automatic int unsigned rnd(input int unsigned n);
        int unsigned r;
        r = $unsigned($random(seed));
        return r % n;
    endfunction

    // clearing clk_run stops the clock low after its next falling edge, and the clock
    // restarts on the same grid of multiples of HALF.
    initial begin
        CLK = 1'b0;
        forever begin
            #(HALF);
            if (CLK) CLK = 1'b0;
            else if (clk_run) CLK = 1'b1;
        end
    end

    // counts
    int failures;
    int cycles;
    int checks;
    int reads;
    int mid_read_resets;
    int stopped_events;
    int read_test_events;
    bit [31:0] codes_seen;
    int reported;

    // an independent cycle model of the register
    int         m_sync;
    int         m_window;
    bit         m_fuse_read;
    bit         m_ready;
    logic [4:0] m_code;

    task automatic model_reset();
        m_sync = 0;
        m_window = 0;
        m_fuse_read = 1'b0;
        m_ready = 1'b0;
        m_code = 5'd16;
    endtask

    // inputs never change at an edge, so the model cannot race the DUT here.
    task automatic model_edge();
        if (RST_N !== 1'b1) begin
            model_reset();
        end else if (m_sync < 2) begin
            m_sync = m_sync + 1;
        end else if (m_ready) begin
            ;
        end else if (!m_fuse_read) begin
            m_fuse_read = 1'b1;
            m_window = 0;
        end else begin
            m_window = m_window + 1;
            if (m_window == 8) begin
                m_code = FUSE ^ 5'b10000;
                m_fuse_read = 1'b0;
                m_ready = 1'b1;
                reads = reads + 1;
                codes_seen[FUSE] = 1'b1;
            end
        end
    endtask

    always @(posedge CLK) model_edge();

    task automatic compare(input string where);
        logic [4:0] e_trim;
        e_trim = TEST_EN ? TEST_CODE : m_code;
        checks = checks + 1;
        if (TRIM !== e_trim || FUSE_READ !== m_fuse_read || READY !== m_ready) begin
            failures = failures + 1;
            if (reported < MAX_REPORTS) begin
                reported = reported + 1;
                $display("# mismatch at %0t ps (%s): TRIM %b/%b FUSE_READ %b/%b READY %b/%b (dut/model), TEST_EN %b, window %0d",
                         $time, where, TRIM, e_trim, FUSE_READ, m_fuse_read, READY, m_ready, TEST_EN, m_window);
            end
        end
    endtask

    // sample before each rising edge
    initial begin
        #(HALF - SAMPLE_BEFORE);
        forever begin
            if (checking) begin
                if (clk_run) begin
                    cycles = cycles + 1;
                    compare("before rising edge");
                end else begin
                    compare("clock stopped");
                end
            end
            #(2 * HALF);
        end
    end

    // inputs change only in slots 0.3 to 4.3 ns after an edge, to keep them away from the
    // clock edges and from the sampling points.
    task automatic to_slot(input int halves);
        time now, target;
        longint h;
        now = $time;
        h = now / HALF + halves;
        target = h * HALF + SLOT_MIN + rnd(SLOT_MAX - SLOT_MIN + 1);
        while (target <= now + 150) begin
            h = h + 1;
            target = h * HALF + SLOT_MIN + rnd(SLOT_MAX - SLOT_MIN + 1);
        end
        #(target - now);
    endtask

    task automatic assert_reset();
        if (m_fuse_read && RST_N === 1'b1) mid_read_resets = mid_read_resets + 1;
        RST_N = 1'b0;
        model_reset();
        checking = 1'b1;
        #(ASYNC_CHECK) compare("after RST_N fall");
    endtask

    task automatic release_reset();
        RST_N = 1'b1;
        #(ASYNC_CHECK) compare("after RST_N rise");
    endtask

    task automatic test_event();
        case (rnd(4))
            0: TEST_EN = ~TEST_EN;
            1: TEST_CODE = rnd(32);
            default: begin TEST_EN = rnd(2); TEST_CODE = rnd(32); end
        endcase
        #(ASYNC_CHECK) compare("after TEST_EN/TEST_CODE change");
    endtask

    // cycles with random events
    task automatic run_cycles(input int n, input bit fuse_unsettled, input int test_odds);
        for (int c = 0; c < n; c++) begin
            to_slot(1);
            if (fuse_unsettled && rnd(2) == 0) FUSE = rnd(32);
            to_slot(1);
            if (rnd(test_odds) == 0) begin
                if (m_fuse_read) read_test_events = read_test_events + 1;
                test_event();
            end
        end
    endtask

    initial begin
        int kind, n;
        bit fuse_unsettled;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        $display("# seed %0d", seed);
        failures = 0; cycles = 0; checks = 0; reads = 0; reported = 0;
        mid_read_resets = 0; stopped_events = 0; read_test_events = 0; codes_seen = '0;
        clk_run = 1'b1;
        checking = 1'b0;
        RST_N = 1'b1;
        FUSE = 5'd0;
        TEST_EN = 1'b0;
        TEST_CODE = 5'd0;
        model_reset();

        to_slot(6);
        assert_reset();

        for (int i = 0; i < RESETS; i++) begin
            // unsettled fuses keep changing through the read to check that only the value
            // at the eighth window edge is stored.
            fuse_unsettled = rnd(2);
            FUSE = rnd(32);
            if (i < 32) FUSE = i;   // every code, whatever the seed
            if (rnd(4) == 0) test_event();

            // release after a few cycles
            to_slot(rnd(6));
            release_reset();

            kind = rnd(4);
            if (kind == 0) begin
                // reset during synchroniser or read
                run_cycles(rnd(12), fuse_unsettled, 3);
                to_slot(rnd(2));
                assert_reset();
            end else begin
                // whole read with test events
                n = 0;
                while (!m_ready && n < 40) begin
                    run_cycles(1, fuse_unsettled, 3);
                    n = n + 1;
                end
                if (!m_ready) $fatal(1, "the model never reached READY");
                run_cycles(rnd(4), fuse_unsettled, 3);
                if (kind >= 2) begin
                    // clock stopped after READY
                    to_slot(1);
                    clk_run = 1'b0;
                    n = 1 + rnd(8);
                    for (int s = 0; s < n; s++) begin
                        to_slot(1 + rnd(6));
                        if (rnd(2) == 0) FUSE = rnd(32);
                        stopped_events = stopped_events + 1;
                        if (s == n - 1 && rnd(3) == 0) begin
                            assert_reset();
                            to_slot(rnd(4));
                            if (rnd(2) == 0) test_event();
                            release_reset();
                            to_slot(rnd(6));
                        end else begin
                            test_event();
                        end
                    end
                    to_slot(1);
                    clk_run = 1'b1;
                    run_cycles(rnd(14), fuse_unsettled, 3);
                end
                to_slot(rnd(2));
                assert_reset();
            end
        end
        to_slot(4);

        // figures
        $display("failures = %0d", failures);
        $display("cycles = %0d", cycles);
        $display("checks = %0d", checks);
        $display("reads = %0d", reads);
        $display("fuse_codes = %0d", $countones(codes_seen));
        $display("mid_read_resets = %0d", mid_read_resets);
        $display("read_test_events = %0d", read_test_events);
        $display("stopped_events = %0d", stopped_events);
        $display("register_tb: done");
        $finish(0);
    end

endmodule
