// deliberate test bug in a copy of the trim register, used to test the register bench.
// FUSE is stored on the seventh rising edge of the read window, one edge early. FUSE_READ and
// READY keep their timing, so the code differs only when FUSE changes between the seventh and
// the eighth edge.
module wraref_trimreg (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [4:0] FUSE,
    input  logic       TEST_EN,
    input  logic [4:0] TEST_CODE,
    output logic [4:0] TRIM,
    output logic       FUSE_READ,
    output logic       READY
);

    localparam logic [4:0] MID_SCALE = 5'b10000;
    localparam logic [2:0] LAST_READ = 3'd7;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] read_count;
    logic [4:0] code;

    // reset synchroniser
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // fuse read
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            FUSE_READ  <= 1'b0;
            READY      <= 1'b0;
            read_count <= '0;
            code       <= MID_SCALE;
        end else if (!READY) begin
            if (!FUSE_READ) begin
                FUSE_READ <= 1'b1;
            end else if (read_count == LAST_READ) begin
                FUSE_READ <= 1'b0;
                READY     <= 1'b1;
            end else begin
                read_count <= read_count + 3'd1;
                if (read_count == LAST_READ - 3'd1)
                    code <= FUSE ^ MID_SCALE;   // deliberate test bug: one edge early
            end
        end
    end

    // production trim
    assign TRIM = TEST_EN ? TEST_CODE : code;

endmodule
