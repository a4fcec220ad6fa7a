// -----------------------------------------------------------------------------
// reset_tb.sv  reset release of rdctl at every CLK offset
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module reset_tb;

    // =========================================================================
    // Settings
    // =========================================================================

    localparam int PERIOD      = 2500;     // ps, 400 MHz
    localparam int INPUT_DELAY = 500;      // ps after the rising edge
    localparam int GUARD       = 50;       // ps from an edge to a sample
    localparam int READY_EDGES = 3;        // rising edges from release to READY
    localparam int WIDTH       = 58;       // output bits watched

    int high_time;
    int seed = 7;

    // =========================================================================
    // Macro and controller
    // =========================================================================

    logic        CLK   = 1'b0;
    logic        RST_N = 1'b1;
    logic        RE    = 1'b0;
    logic        WE    = 1'b0;
    logic [6:0]  RA    = '0;
    logic [6:0]  WA    = '0;
    logic [15:0] DIN   = '0;
    logic [1:0]  SKEW  = 2'b10;
    wire  [15:0] DOUT;
    wire         READY;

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

    // rdctl outputs, then the macro's own
    wire [WIDTH-1:0] outputs = {
        dut.controller.RA_Q,   dut.controller.WA_Q,   dut.controller.DIN_Q,
        dut.controller.PCH_B,  dut.controller.RWL_EN, dut.controller.SAE_EN,
        dut.controller.SEL0,   dut.controller.EN0A,   dut.controller.EN0B,
        dut.controller.EN1A,   dut.controller.EN1B,   dut.controller.WEN,
        dut.controller.WWL_EN, dut.controller.READY,
        DOUT, READY
    };

    // =========================================================================
    // Clock
    // =========================================================================

    // A release with the edge is made here, ahead of CLK in the same time
    // step, so the flip-flops already see RST_N high at that edge.
    bit release_with_rise = 1'b0;

    initial begin
        high_time = PERIOD / 2;
        forever begin
            #(PERIOD - high_time);
            if (release_with_rise) begin
                RST_N             = 1'b1;
                release_with_rise = 1'b0;
            end
            CLK = 1'b1;
            #(high_time) CLK = 1'b0;
        end
    end

    // =========================================================================
    // Unknown outputs
    // =========================================================================
    // Every trial ORs the unknown bits of its samples, so a bit counts once
    // however long it stays unknown. DOUT is left out until the first read
    // after power-up has set it, because the output latch has no reset and
    // holds an unknown word until then. Its unknown bits before that read
    // are counted apart and printed.

    localparam logic [WIDTH-1:0] DOUT_BITS = {{(WIDTH - 17){1'b0}}, {16{1'b1}}, 1'b0};

    bit               watching        = 1'b0;
    bit               dout_set        = 1'b0;
    logic [WIDTH-1:0] unknown         = '0;
    logic [WIDTH-1:0] unknown_unread  = '0;
    int               unknown_outputs = 0;
    int               access_failures = 0;

    task automatic sample();
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                if (DOUT_BITS[bit_index] && !dout_set) unknown_unread[bit_index] = 1'b1;
                else                                   unknown[bit_index]        = 1'b1;
            end
    endtask

    always @(posedge CLK) if (watching) begin
        #(GUARD);
        sample();
        #(PERIOD - 2 * GUARD);
        sample();
    end

    always @(negedge CLK) if (watching) begin
        #(GUARD);
        sample();
    end

    task automatic fail(input string message);
        access_failures++;
        $display("FAIL %0t ps: %s", $time, message);
    endtask

    // =========================================================================
    // Access after release
    // =========================================================================

    task automatic step();
        @(posedge CLK);
        #(INPUT_DELAY);
    endtask

    task automatic access(input bit re, input logic [6:0] ra,
                          input bit we, input logic [6:0] wa, input logic [15:0] din);
        RE  = re;
        RA  = ra;
        WE  = we;
        WA  = wa;
        DIN = din;
        step();
        RE = 1'b0;
        WE = 1'b0;
        repeat (3) step();
    endtask

    // =========================================================================
    // Trials
    // =========================================================================
    // Reset is asserted in the middle of a write, held for three edges and
    // released at the offset after a rising edge. An offset of 0 releases
    // just after the flip-flops have seen the edge, and one of a whole period
    // just before, so the synchroniser starts an edge earlier.

    task automatic trial(input int high_percent, input int offset);
        logic [6:0]  row;
        logic [15:0] data;
        int          edges;
        int          ready_edge;
        int          bits;

        row  = $random(seed);
        data = $random(seed);

        // a write in flight when reset is asserted
        @(posedge CLK);
        high_time = PERIOD * high_percent / 100;
        if (READY === 1'b1) begin
            #(INPUT_DELAY);
            WE  = 1'b1;
            WA  = row ^ 7'd64;
            DIN = ~data;
            step();
            WE = 1'b0;
            step();
        end
        #(PERIOD / 3);
        RST_N = 1'b0;
        repeat (3) @(posedge CLK);

        // release
        if (offset == PERIOD) begin
            release_with_rise = 1'b1;
            @(posedge CLK);
        end else begin
            #(offset);
            RST_N = 1'b1;
        end

        // the synchroniser's two cycles
        edges = 0;
        repeat (2) begin
            @(posedge CLK);
            edges++;
        end
        #(GUARD);
        unknown  = '0;
        watching = 1'b1;
        sample();
        while (READY !== 1'b1 && edges < READY_EDGES) begin
            @(posedge CLK);
            #(GUARD);
            edges++;
        end
        ready_edge = edges;
        if (READY !== 1'b1)
            fail($sformatf("high %0d%%, offset %0d ps: READY low %0d edges after release",
                           high_percent, offset, edges));

        // write, read it back, then read it again beside a write
        #(INPUT_DELAY - GUARD);
        access(1'b0, 7'd0, 1'b1, row, data);
        access(1'b1, row, 1'b0, 7'd0, 16'h0000);
        dout_set = 1'b1;
        if (DOUT !== data)
            fail($sformatf("high %0d%%, offset %0d ps: row %0d read %h, written %h",
                           high_percent, offset, row, DOUT, data));
        access(1'b1, row, 1'b1, row ^ 7'd64, ~data);
        repeat (2) step();
        watching = 1'b0;

        bits = 0;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            bits += unknown[bit_index];
        unknown_outputs += bits;
        $display("reset_tb: high %0d%%, release %5d ps after a rising edge, READY up at edge %0d after it, %0d unknown output bits",
                 high_percent, offset, ready_edge, bits);
    endtask

    initial begin
        int high_percents [2];
        int trials;
        int unread;
        int high;
        int offsets [$];

        high_percents = '{45, 55};
        trials        = 0;

        foreach (high_percents[index]) begin
            high    = PERIOD * high_percents[index] / 100;
            offsets = '{0, 1};
            for (int tenth = 1; tenth < 10; tenth++)
                offsets.push_back(PERIOD * tenth / 10);
            offsets.push_back(PERIOD - 1);
            offsets.push_back(PERIOD);

            // the falling edge and either side of it, in order
            for (int edge_offset = high - 1; edge_offset <= high + 1; edge_offset++) begin
                int position;
                position = 0;
                while (offsets[position] < edge_offset) position++;
                offsets.insert(position, edge_offset);
            end

            foreach (offsets[position]) begin
                trial(high_percents[index], offsets[position]);
                trials++;
            end
        end

        unread = 0;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            unread += unknown_unread[bit_index];
        $display("reset_tb: %0d DOUT bits unknown before the first read after power-up, not counted",
                 unread);
        $display("reset_tb: %0d releases, %0d failed access checks", trials, access_failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
