// -----------------------------------------------------------------------------
// rdctl.sv  read and write cycle controller
// -----------------------------------------------------------------------------

module rdctl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        RE,
    input  logic [6:0]  RA,
    input  logic        WE,
    input  logic [6:0]  WA,
    input  logic [15:0] DIN,
    input  logic [1:0]  SKEW,
    output logic [6:0]  RA_Q,
    output logic [6:0]  WA_Q,
    output logic [15:0] DIN_Q,
    output logic        PCH_B,
    output logic        RWL_EN,
    output logic        SAE,
    output logic        SEL0,
    output logic        EN0A,
    output logic        EN0B,
    output logic        EN1A,
    output logic        EN1B,
    output logic        WEN,
    output logic        WWL_EN,
    output logic        READY
);

    // =========================================================================
    // Reset release
    // =========================================================================

    logic [1:0] reset_sync;
    logic       rst_n_sync;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n_sync = reset_sync[1];

    // =========================================================================
    // Access phases
    // =========================================================================
    // One-hot phase flags, one per CLK period after E0. The period after the
    // third phase is idle with READY high, and may hold the next E0.

    logic phase0, phase1, phase2;
    logic re_q, we_q;
    logic start;

    assign start = READY && (RE || WE);

    always_ff @(posedge CLK or negedge rst_n_sync)
        if (!rst_n_sync) begin
            phase0 <= 1'b0;
            phase1 <= 1'b0;
            phase2 <= 1'b0;
        end else begin
            phase0 <= start;
            phase1 <= phase0;
            phase2 <= phase1;
        end

    // request and address registers
    // RA_Q loads only for a read, and WA_Q and DIN_Q only for a write, so the
    // idle decoder and the write drivers do not toggle.
    always_ff @(posedge CLK or negedge rst_n_sync)
        if (!rst_n_sync) begin
            re_q  <= 1'b0;
            we_q  <= 1'b0;
            RA_Q  <= '0;
            WA_Q  <= '0;
            DIN_Q <= '0;
        end else if (start) begin
            re_q <= RE;
            we_q <= WE;
            if (RE) RA_Q <= RA;
            if (WE) begin
                WA_Q  <= WA;
                DIN_Q <= DIN;
            end
        end

    // =========================================================================
    // Sector select and branch steering
    // =========================================================================
    // Loaded only at the E0 of a read, so that SEL0 and the enables stay put
    // through SAE and the output latch never sees a sector change without a
    // sense. SKEW 00 would leave the latch symmetric, so it is taken as S2.
    // SEL0 resets high to agree with RA_Q, and no branch is steered until the
    // first read.

    logic skew_a, skew_b;

    assign skew_a = SKEW[0];
    assign skew_b = SKEW[1] || !SKEW[0];

    always_ff @(posedge CLK or negedge rst_n_sync)
        if (!rst_n_sync) begin
            SEL0 <= 1'b1;
            EN0A <= 1'b0;
            EN0B <= 1'b0;
            EN1A <= 1'b0;
            EN1B <= 1'b0;
        end else if (start && RE) begin
            SEL0 <= !RA[6];
            EN0A <= !RA[6] && skew_a;
            EN0B <= !RA[6] && skew_b;
            EN1A <=  RA[6] && skew_a;
            EN1B <=  RA[6] && skew_b;
        end

    // =========================================================================
    // Cycle outputs
    // =========================================================================
    // Every output but RWL_EN comes straight from its own flip-flop.

    always_ff @(posedge CLK or negedge rst_n_sync)
        if (!rst_n_sync) begin
            READY  <= 1'b0;
            PCH_B  <= 1'b0;
            SAE    <= 1'b0;
            WWL_EN <= 1'b0;
            WEN    <= 1'b0;
        end else begin
            READY  <= !(start || phase0 || phase1);
            PCH_B  <= start || phase0;
            SAE    <= phase0 && re_q;
            WWL_EN <= phase0 && we_q;
            WEN    <= start ? WE : (WEN && !phase2);
        end

    // read wordline enable
    // RWL_EN is the AND of a falling-edge flag set halfway through phase0 and
    // the phase0 flag itself. The two never switch on the same edge, so the
    // gate cannot glitch and RWL_EN falls exactly as SAE rises.
    logic rwl_arm;

    always_ff @(negedge CLK or negedge rst_n_sync)
        if (!rst_n_sync) rwl_arm <= 1'b0;
        else             rwl_arm <= phase0 && re_q;

    assign RWL_EN = rwl_arm && phase0;

endmodule
