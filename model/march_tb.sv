// -----------------------------------------------------------------------------
// march_tb.sv  checkerboard march of the macro model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module march_tb;

    localparam int WORDS = 128;

    // =========================================================================
    // Clock and pins
    // =========================================================================
    // CLK at 400 MHz with a 55% high time, as the benches run it, unless
    // +clock_ns= or +clock_high= (a share of the period) says otherwise.
    // Inputs move a quarter nanosecond ahead of the edge that samples them.

    real clock_ns;
    real high_share;
    real high_ns;
    real setup_ns;

    logic        CLK;
    logic        RST_N;
    logic        RE;
    logic [6:0]  RA;
    logic        WE;
    logic [6:0]  WA;
    logic [15:0] DIN;
    logic [1:0]  SKEW;
    logic [15:0] DOUT;
    logic        READY;

    oshskewread dut (
        .CLK   (CLK),
        .RST_N (RST_N),
        .RE    (RE),
        .RA    (RA),
        .WE    (WE),
        .WA    (WA),
        .DIN   (DIN),
        .SKEW  (SKEW),
        .DOUT  (DOUT),
        .READY (READY)
    );

    initial begin
        if (!$value$plusargs("clock_ns=%f", clock_ns))
            clock_ns = 2.5;
        if (!$value$plusargs("clock_high=%f", high_share))
            high_share = 0.55;
        high_ns  = high_share * clock_ns;
        setup_ns = 0.25;
        CLK = 1'b0;
        forever begin
            #(clock_ns - high_ns) CLK = 1'b1;
            #(high_ns)            CLK = 1'b0;
        end
    end

    // time of the latest DOUT change
    real dout_change_ns;

    initial dout_change_ns = -1.0;

    always @(DOUT)
        dout_change_ns = $realtime;

    // =========================================================================
    // Access and check
    // =========================================================================

    logic [15:0] expected [WORDS];
    int          failed_reads;
    int          checked_reads;
    int          timed_reads;
    real         access_ns;

    // Checkerboard over rows and columns, so every bit of DOUT turns with
    // the row parity.
    function automatic logic [15:0] checkerboard(input int row, input bit inverse);
        return (row % 2 == 1) ^ inverse ? 16'h5555 : 16'haaaa;
    endfunction

    // One access: a write of write_row and, where read_row is not negative,
    // a read of a different row. The read is judged just ahead of the next
    // access, by its value then and by the last DOUT change after E0.
    task automatic access(input int write_row, input logic [15:0] data, input int read_row);
        real         edge_ns;
        logic [15:0] want;

        if (READY !== 1'b1)
            $fatal(1, "march_tb: READY is low where an access should start");
        WE  = 1'b1;
        WA  = write_row[6:0];
        DIN = data;
        RE  = read_row >= 0;
        RA  = read_row >= 0 ? read_row[6:0] : 7'd0;
        want = read_row >= 0 ? expected[read_row] : 'x;

        @(posedge CLK);
        edge_ns = $realtime;
        expected[write_row] = data;

        #(4.0 * clock_ns - setup_ns);
        if (read_row >= 0) begin
            checked_reads++;
            if (DOUT !== want) begin
                failed_reads++;
                $display("march_tb: read of row %0d at %.3f ns gave %h, expected %h",
                         read_row, edge_ns, DOUT, want);
            end
            if (dout_change_ns > edge_ns) begin
                timed_reads++;
                if (dout_change_ns - edge_ns > access_ns)
                    access_ns = dout_change_ns - edge_ns;
            end
        end
    endtask

    // =========================================================================
    // March
    // =========================================================================
    // Rows go in the order 0, 64, 1, 65, ..., so the sectors alternate and
    // every read is of the other sector from the write beside it. The first
    // pass writes the checkerboard and reads back the row written one access
    // before. The second writes the inverse and reads the row next in the
    // order, which still holds the checkerboard, and the third does the
    // same with the data swapped.

    function automatic int row_of(input int step);
        return (step % WORDS) / 2 + (step % 2) * (WORDS / 2);
    endfunction

    initial begin
        failed_reads  = 0;
        checked_reads = 0;
        timed_reads   = 0;
        access_ns     = 0.0;
        RST_N = 1'b0;
        RE    = 1'b0;
        WE    = 1'b0;
        RA    = '0;
        WA    = '0;
        DIN   = '0;
        SKEW  = 2'b10;

        // reset release
        repeat (3) @(posedge CLK);
        #(setup_ns);
        RST_N = 1'b1;
        repeat (4) @(posedge CLK);
        #(clock_ns - setup_ns);

        // checkerboard
        for (int step = 0; step < WORDS; step++)
            access(row_of(step), checkerboard(row_of(step), 1'b0), step > 0 ? row_of(step - 1) : -1);

        // inverse over checkerboard
        for (int step = 0; step < WORDS; step++)
            access(row_of(step), checkerboard(row_of(step), 1'b1), row_of(step + 1));

        // checkerboard over inverse
        for (int step = 0; step < WORDS; step++)
            access(row_of(step), checkerboard(row_of(step), 1'b0), row_of(step + 1));

        $display("checked_reads = %0d", checked_reads);
        $display("failed_reads = %0d", failed_reads);
        if (timed_reads == 0)
            $fatal(1, "march_tb: no read turned DOUT, so no access time");
        $display("access_ns = %.4f", access_ns);
        $finish;
    end

endmodule
