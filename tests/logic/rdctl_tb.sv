// -----------------------------------------------------------------------------
// rdctl_tb.sv  self-checking bench of rdctl inside the macro model
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module rdctl_tb;

    // =========================================================================
    // Settings
    // =========================================================================

    localparam int PERIOD        = 2500;    // ps, 400 MHz
    localparam int INPUT_DELAY   = 500;     // ps after the rising edge
    localparam int GUARD         = 50;      // ps from an edge to a sample
    localparam int RANDOM_CYCLES = 16000;
    localparam int READY_WAIT    = 8;       // periods an access may wait
    localparam int CYCLE_LIMIT   = 40000;
    localparam int MESSAGE_LIMIT = 40;

    int high_percent = 55;
    int high_time;
    int seed         = 20261222;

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

    wire [6:0]  ra_q   = dut.controller.RA_Q;
    wire [6:0]  wa_q   = dut.controller.WA_Q;
    wire [15:0] din_q  = dut.controller.DIN_Q;
    wire        pch_b  = dut.controller.PCH_B;
    wire        rwl_en = dut.controller.RWL_EN;
    wire        sae_en = dut.controller.SAE_EN;
    wire        sel0   = dut.controller.SEL0;
    wire [3:0]  branch = {dut.controller.EN0A, dut.controller.EN0B,
                          dut.controller.EN1A, dut.controller.EN1B};
    wire        wen    = dut.controller.WEN;
    wire        wwl_en = dut.controller.WWL_EN;
    wire        ready  = dut.controller.READY;

    // Row-path clock gate as drawn: the latch follows SAE_EN while CLK is low,
    // and SAE is the CLK high phase that it passes.
    logic gate_enable;
    wire  sae_gated = CLK & gate_enable;

    always_latch
        if (!CLK) gate_enable = sae_en;

    // =========================================================================
    // Clock
    // =========================================================================

    initial begin
        void'($value$plusargs("high_percent=%d", high_percent));
        void'($value$plusargs("seed=%d", seed));
        high_time = PERIOD * high_percent / 100;
        $display("rdctl_tb: CLK period %0d ps, high time %0d ps (%0d%%), seed %0d",
                 PERIOD, high_time, high_percent, seed);
        forever begin
            #(PERIOD - high_time) CLK = 1'b1;
            #(high_time)          CLK = 1'b0;
        end
    end

    // =========================================================================
    // Failure count
    // =========================================================================

    int failures = 0;
    int checks   = 0;
    bit checking = 1'b0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= MESSAGE_LIMIT)
                $display("FAIL %0t ps: %s", $time, message);
            else if (failures == MESSAGE_LIMIT + 1)
                $display("FAIL further messages suppressed");
        end
    endtask

    // =========================================================================
    // Reference cycle and scoreboard
    // =========================================================================
    // stage counts the rising edges since E0 (1 after E0, 4 after E3) and is
    // 0 when idle. Every expected value holds for the period after the edge.

    int          stage          = 0;
    int          release_edges  = 0;
    bit          access_read    = 1'b0;
    bit          access_write   = 1'b0;
    logic [6:0]  access_row     = '0;
    logic        expect_ready   = 1'b0;
    logic [6:0]  expect_ra_q    = '0;
    logic [6:0]  expect_wa_q    = '0;
    logic [15:0] expect_din_q   = '0;
    logic        expect_sel0    = 1'b1;
    logic [3:0]  expect_branch  = '0;
    logic [15:0] expect_dout    = '0;
    bit          dout_known     = 1'b0;
    bit          collision      = 1'b0;
    time         last_rise      = 0;

    logic [15:0] memory  [128];
    bit          written [128];

    // coverage
    int reads_checked        = 0;
    int writes               = 0;
    int read_and_write       = 0;
    int write_only           = 0;
    int read_only            = 0;
    int ignored_requests     = 0;
    int alternating_reads    = 0;
    int sae_pulses           = 0;
    int collisions           = 0;
    int steered [2][4];
    bit row_read [128];
    int last_read_sector     = -1;
    bit previous_was_read    = 1'b0;

    // S1 is branch A alone, S2 branch B alone, S3 both, and 00 reads as S2.
    function automatic logic [1:0] branches_of(input logic [1:0] skew);
        case (skew)
            2'b01:   return 2'b10;
            2'b10:   return 2'b01;
            2'b11:   return 2'b11;
            default: return 2'b01;
        endcase
    endfunction

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            stage         = 0;
            release_edges = 0;
            access_read   = 1'b0;
            access_write  = 1'b0;
            expect_ready  = 1'b0;
            expect_ra_q   = '0;
            expect_wa_q   = '0;
            expect_din_q  = '0;
            expect_sel0   = 1'b1;
            expect_branch = '0;
        end else begin
            bit start;
            last_rise = $time;
            if (release_edges < 3) release_edges++;
            start = expect_ready && (RE || WE);

            if (!expect_ready && (RE || WE) && release_edges >= 3)
                ignored_requests++;

            if (start) begin
                stage        = 1;
                access_read  = RE;
                access_write = WE;
                access_row   = RA;
                if (RE) begin
                    logic [1:0] ab;
                    ab            = branches_of(SKEW);
                    expect_ra_q   = RA;
                    expect_sel0   = !RA[6];
                    expect_branch = RA[6] ? {2'b00, ab} : {ab, 2'b00};
                    expect_dout   = memory[RA];
                    dout_known    = written[RA];
                    steered[RA[6]][SKEW]++;
                    if (previous_was_read && last_read_sector != RA[6])
                        alternating_reads++;
                    last_read_sector = RA[6];
                    collision = WE && WA == RA;
                end
                if (WE) begin
                    expect_wa_q  = WA;
                    expect_din_q = DIN;
                    memory[WA]   = DIN;
                    written[WA]  = 1'b1;
                    writes++;
                end
                if (RE && WE) read_and_write++;
                if (RE && !WE) read_only++;
                if (WE && !RE) write_only++;
                previous_was_read = RE;
            end else if (stage >= 1 && stage <= 3) begin
                stage++;
            end else begin
                stage = 0;
            end

            expect_ready = (release_edges >= 3) && (stage == 0 || stage == 4);
        end
    end

    // =========================================================================
    // Output checks
    // =========================================================================
    // Each period is sampled just after its rising edge, just after its
    // falling edge and just before the next rising edge, so RWL_EN and
    // SAE_EN are seen at both ends of the low phase before and after E1.

    task automatic check_controller(input string where);
        bit reading, writing;
        reading = access_read  && stage >= 1 && stage <= 3;
        writing = access_write && stage >= 1 && stage <= 3;

        check(ready  === expect_ready,
              $sformatf("%s stage %0d: READY %b, expected %b", where, stage, ready, expect_ready));
        check(READY  === expect_ready,
              $sformatf("%s stage %0d: READY pin %b, expected %b", where, stage, READY, expect_ready));
        check(pch_b  === (stage == 1 || stage == 2),
              $sformatf("%s stage %0d: PCH_B %b", where, stage, pch_b));
        check(rwl_en === (reading && stage == 1),
              $sformatf("%s stage %0d: RWL_EN %b, read %b", where, stage, rwl_en, access_read));
        check(sae_en === (reading && stage == 1),
              $sformatf("%s stage %0d: SAE_EN %b, read %b", where, stage, sae_en, access_read));
        check(wen    === (writing && stage >= 1 && stage <= 3),
              $sformatf("%s stage %0d: WEN %b, write %b", where, stage, wen, access_write));
        check(wwl_en === (writing && stage == 2),
              $sformatf("%s stage %0d: WWL_EN %b, write %b", where, stage, wwl_en, access_write));
        check(ra_q   === expect_ra_q,
              $sformatf("%s: RA_Q %0d, expected %0d", where, ra_q, expect_ra_q));
        check(wa_q   === expect_wa_q,
              $sformatf("%s: WA_Q %0d, expected %0d", where, wa_q, expect_wa_q));
        check(din_q  === expect_din_q,
              $sformatf("%s: DIN_Q %h, expected %h", where, din_q, expect_din_q));
        check(sel0   === expect_sel0,
              $sformatf("%s: SEL0 %b, expected %b", where, sel0, expect_sel0));
        check(branch === expect_branch,
              $sformatf("%s: EN0A EN0B EN1A EN1B %b, expected %b (SKEW %b)",
                        where, branch, expect_branch, SKEW));
    endtask

    // after the rising edge, CLK high
    always @(posedge CLK) if (checking) begin
        #(GUARD);
        check_controller("after rise");
        check(sae_gated === (access_read && stage == 2),
              $sformatf("after rise stage %0d: gated SAE %b, read %b", stage, sae_gated, access_read));
        if (sae_gated === 1'b1) sae_pulses++;
    end

    // after the falling edge, CLK low
    always @(negedge CLK) if (checking) begin
        #(GUARD);
        check_controller("after fall");
        check(sae_gated === 1'b0, "after fall: gated SAE high with CLK low");
    end

    // before the next rising edge, and the read data at E4
    always @(posedge CLK) if (checking) begin
        #(PERIOD - GUARD);
        check_controller("before rise");
        // A read of the row written in the same access is undefined.
        if (stage == 4 && access_read) begin
            if (collision) begin
                collisions++;
            end else if (dout_known) begin
                check(DOUT === expect_dout,
                      $sformatf("read of row %0d: DOUT %h, expected %h", access_row, DOUT, expect_dout));
                reads_checked++;
                row_read[access_row] = 1'b1;
            end else begin
                check(1'b0, $sformatf("read of row %0d, never written", access_row));
            end
        end
    end

    // Controller outputs are flip-flops and may only move at a rising edge
    // or while reset is asserted.
    always @(ra_q or wa_q or din_q or pch_b or rwl_en or sae_en or sel0 or branch
             or wen or wwl_en or ready)
        if (checking && RST_N === 1'b1)
            check($time == last_rise, "controller output moved away from a rising CLK edge");

    // DOUT may move only between a read's E0 and E4
    always @(DOUT)
        if (checking && release_edges >= 3)
            check(access_read && stage >= 1 && stage <= 4,
                  $sformatf("DOUT moved to %h outside a read (stage %0d, read %b)",
                            DOUT, stage, access_read));

    // =========================================================================
    // Stimulus
    // =========================================================================

    int cycles = 0;

    always @(posedge CLK) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            check(1'b0, $sformatf("cycle limit of %0d reached", CYCLE_LIMIT));
            finish_run();
        end
    end

    task automatic step();
        @(posedge CLK);
        #(INPUT_DELAY);
    endtask

    task automatic idle_inputs();
        RE  = 1'b0;
        WE  = 1'b0;
        RA  = $random(seed);
        WA  = $random(seed);
        DIN = $random(seed);
    endtask

    // Present one request until an edge takes it, then drop it.
    task automatic access(input bit re, input logic [6:0] ra,
                          input bit we, input logic [6:0] wa, input logic [15:0] din);
        int waited = 0;
        RE  = re;
        RA  = ra;
        WE  = we;
        WA  = wa;
        DIN = din;
        while (READY !== 1'b1 && waited < READY_WAIT) begin
            step();
            waited++;
        end
        check(READY === 1'b1, "READY stayed low, request dropped");
        step();
        idle_inputs();
    endtask

    task automatic finish_access();
        int waited = 0;
        while (READY !== 1'b1 && waited < READY_WAIT) begin
            step();
            waited++;
        end
        step();
    endtask

    function automatic logic [15:0] pattern_of(input int row, input int variant);
        logic [15:0] value;
        value = {row[6:0], 1'b0, ~row[6:0], 1'b1} ^ (16'h9e37 * (variant + 1));
        return value;
    endfunction

    function automatic logic [6:0] other_row(input logic [6:0] row);
        logic [6:0] pick;
        pick = $random(seed);
        if (pick == row) pick = row ^ 7'd1;
        return pick;
    endfunction

    // =========================================================================
    // Sequence
    // =========================================================================

    task automatic finish_run();
        int missing_rows = 0;
        string line;

        for (int row = 0; row < 128; row++)
            if (!row_read[row]) missing_rows++;
        check(missing_rows == 0, $sformatf("coverage: %0d rows never read back", missing_rows));
        for (int sector = 0; sector < 2; sector++)
            for (int skew = 0; skew < 4; skew++)
                check(steered[sector][skew] > 0,
                      $sformatf("coverage: no read of sector %0d at SKEW %b", sector, skew[1:0]));
        check(read_and_write    > 0, "coverage: no access with both a read and a write");
        check(read_only         > 0, "coverage: no access with WE low");
        check(write_only        > 0, "coverage: no access with RE low");
        check(ignored_requests  > 0, "coverage: no request while READY was low");
        check(alternating_reads > 0, "coverage: no consecutive reads of alternate sectors");
        check(sae_pulses == steered[0][0] + steered[0][1] + steered[0][2] + steered[0][3]
                          + steered[1][0] + steered[1][1] + steered[1][2] + steered[1][3],
              $sformatf("gated SAE pulses %0d against the number of reads", sae_pulses));

        $display("rdctl_tb: %0d checks, %0d reads checked, %0d writes", checks, reads_checked, writes);
        $display("rdctl_tb: %0d read-and-write, %0d read-only, %0d write-only accesses",
                 read_and_write, read_only, write_only);
        $display("rdctl_tb: %0d requests while READY was low, %0d reads after a read of the other sector",
                 ignored_requests, alternating_reads);
        $display("rdctl_tb: %0d reads of the row written in the same access, not checked", collisions);
        line = "rdctl_tb: reads by sector and SKEW 00/01/10/11:";
        for (int sector = 0; sector < 2; sector++)
            line = {line, $sformatf("  sector %0d %0d/%0d/%0d/%0d", sector, steered[sector][0],
                                    steered[sector][1], steered[sector][2], steered[sector][3])};
        $display("%s", line);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        for (int row = 0; row < 128; row++) begin
            written[row]  = 1'b0;
            row_read[row] = 1'b0;
        end
        for (int sector = 0; sector < 2; sector++)
            for (int skew = 0; skew < 4; skew++)
                steered[sector][skew] = 0;

        // reset
        #(PERIOD / 5);
        RST_N    = 1'b0;
        checking = 1'b1;
        repeat (3) step();
        RST_N = 1'b1;
        repeat (3) step();
        check(READY === 1'b1, "READY not high three edges after reset release");

        // fill every row with write-only accesses
        SKEW = 2'b10;
        for (int row = 0; row < 128; row++)
            access(1'b0, other_row(row[6:0]), 1'b1, row[6:0], pattern_of(row, 0));

        // read every row, sectors alternating, WE low beside a live write address
        for (int row = 0; row < 64; row++) begin
            access(1'b1, row[6:0],      1'b0, row[6:0] ^ 7'd64, ~pattern_of(row, 0));
            access(1'b1, row[6:0] + 64, 1'b0, row[6:0],         ~pattern_of(row, 0));
        end

        // read each row while its partner in the other sector is written
        for (int row = 0; row < 128; row++)
            access(1'b1, row[6:0], 1'b1, row[6:0] ^ 7'd64, pattern_of(row ^ 64, 1));
        // and while a neighbour in the same sector is written
        for (int row = 0; row < 128; row++)
            access(1'b1, row[6:0], 1'b1, row[6:0] ^ 7'd1, pattern_of(row ^ 1, 2));
        for (int row = 0; row < 128; row++)
            access(1'b1, row[6:0], 1'b0, row[6:0] ^ 7'd1, '0);

        // every SKEW code in both sectors
        for (int skew = 0; skew < 4; skew++) begin
            SKEW = skew[1:0];
            for (int row = 0; row < 128; row += 9)
                access(1'b1, row[6:0], 1'b0, 7'd0, 16'hffff);
        end
        SKEW = 2'b10;

        // requests held and changed while READY is low
        for (int round = 0; round < 16; round++) begin
            access(1'b1, round[6:0], 1'b1, round[6:0] + 7'd32, pattern_of(round + 32, 3));
            while (READY !== 1'b1) begin
                RE  = 1'b1;
                WE  = 1'b1;
                RA  = $random(seed);
                WA  = round[6:0] + 7'd32;
                DIN = ~pattern_of(round + 32, 3);
                step();
            end
            idle_inputs();
        end

        // back to back, request always high
        RE = 1'b1;
        WE = 1'b1;
        for (int count = 0; count < 64; count++) begin
            RA  = count[6:0] ^ 7'd64;
            WA  = count[6:0];
            DIN = pattern_of(count, 4);
            step();
        end
        idle_inputs();
        finish_access();

        // random traffic, requests at any time
        for (int count = 0; count < RANDOM_CYCLES; count++) begin
            logic [6:0] ra;
            ra  = $random(seed);
            RE  = ($random(seed) & 7) < 5;
            WE  = ($random(seed) & 7) < 4;
            RA  = ra;
            WA  = other_row(ra);
            DIN = $random(seed);
            if (READY === 1'b1 && ($random(seed) & 31) == 0)
                SKEW = $random(seed);
            step();
        end
        idle_inputs();
        finish_access();
        repeat (2) step();

        finish_run();
    end

endmodule
