// Self-checking bench of the fuse-read trim register (rtl/wraref_trimreg.sv) in Icarus.
//
// The reference model below is written from the plan, not from the RTL: a cycle model with
// a synchroniser count, a count of the rising edges in the fuse-read window, the stored code
// and the outputs. Every output is compared with the model at a fixed sampling point, 0.5 ns
// before each rising clock edge (and on the same grid while the clock is stopped), and 0.1 ns
// after each asynchronous event (RST_N asserted or released, TEST_EN or TEST_CODE changed).
//
// Stimulus is from a fixed seed (+seed=N, default 1). Inputs change only inside "slots",
// 0.3 to 4.3 ns after a clock edge (period 10 ns), so that no input changes at an edge or at
// a sampling time.
//
// Output: lines "name = number" (figures), lines starting "# " (notes), and the completion
// marker "register_tb: done" as the last line. bench/register.py reads them.

`timescale 1ps/1ps

module trimreg_tb;

    localparam int HALF = 5000;          // ps, half clock period
    localparam int SLOT_MIN = 300;       // ps after an edge
    localparam int SLOT_MAX = 4300;      // ps after an edge
    localparam int SAMPLE_BEFORE = 500;  // ps before each rising edge
    localparam int ASYNC_CHECK = 100;    // ps after an asynchronous event
    localparam int RESETS = 700;         // reset sequences
    localparam int MAX_REPORTS = 20;     // mismatches printed in full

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

    // ---------------------------------------------------------------- stimulus helpers

    integer seed;
    bit     clk_run;
    bit     checking;

    function automatic int unsigned rnd(input int unsigned n);
        int unsigned r;
        r = $unsigned($random(seed));
        return r % n;
    endfunction

    // free clock on a fixed grid: edges at multiples of HALF, rising edges at HALF + 2*HALF*k.
    // Clearing clk_run stops it low after the next falling edge; setting it starts it again.
    initial begin
        CLK = 1'b0;
        forever begin
            #(HALF);
            if (CLK) CLK = 1'b0;
            else if (clk_run) CLK = 1'b1;
        end
    end

    // ---------------------------------------------------------------- counts

    int failures;
    int cycles;          // samples 0.5 ns before a rising edge
    int checks;          // all samples: before rising edges, on the grid with the clock stopped, after async events
    int reads;           // completed fuse reads (model)
    int mid_read_resets; // RST_N asserted while the model's FUSE_READ was high
    int stopped_events;  // TEST_EN / TEST_CODE / RST_N events with the clock stopped after READY
    int read_test_events; // TEST_EN / TEST_CODE events during a fuse read
    bit [31:0] codes_seen;
    int reported;

    // ---------------------------------------------------------------- reference model

    int         m_sync;      // rising edges since RST_N released, saturating at 2
    int         m_window;    // rising edges seen with FUSE_READ high in this read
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

    // one rising edge of CLK (the inputs never change at an edge, so no race with the DUT)
    task automatic model_edge();
        if (RST_N !== 1'b1) begin
            model_reset();
        end else if (m_sync < 2) begin
            m_sync = m_sync + 1;              // the internal reset is released after two edges
        end else if (m_ready) begin
            ;                                 // done: holds
        end else if (!m_fuse_read) begin
            m_fuse_read = 1'b1;               // window opens
            m_window = 0;
        end else begin
            m_window = m_window + 1;
            if (m_window == 8) begin          // the eighth rising edge of the window
                m_code = FUSE ^ 5'b10000;
                m_fuse_read = 1'b0;
                m_ready = 1'b1;
                reads = reads + 1;
                codes_seen[FUSE] = 1'b1;
            end
        end
    endtask

    always @(posedge CLK) model_edge();

    // ---------------------------------------------------------------- checking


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

    // the fixed sampling point: 0.5 ns before every rising-edge time of the grid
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

    // move to a random slot: 'halves' half periods on (0: later in this half period when there is room)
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

    // run n clock cycles from the current slot, with random input events on the way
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

    // ---------------------------------------------------------------- the sequence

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
            // RST_N is low here. New fuses: settled (held) or unsettled (changing every cycle or so
            // until they are sampled; only the value at the eighth window edge may count).
            fuse_unsettled = rnd(2);
            FUSE = rnd(32);
            if (i < 32) FUSE = i;   // every code at least once, even with an unlucky seed
            if (rnd(4) == 0) test_event();

            // hold RST_N low for a part of a cycle up to a few cycles, then release between edges
            to_slot(rnd(6));
            release_reset();

            kind = rnd(4);
            if (kind == 0) begin
                // RST_N asserted again during the synchroniser or the fuse read, between edges
                run_cycles(rnd(12), fuse_unsettled, 3);
                to_slot(rnd(2));
                assert_reset();
            end else begin
                // a whole read, with TEST_EN switched before, during and after it
                n = 0;
                while (!m_ready && n < 40) begin
                    run_cycles(1, fuse_unsettled, 3);
                    n = n + 1;
                end
                if (!m_ready) $fatal(1, "the model never reached READY");
                run_cycles(rnd(4), fuse_unsettled, 3);
                if (kind >= 2) begin
                    // stop the clock after READY: outputs hold, TEST_EN still works, RST_N still resets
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
