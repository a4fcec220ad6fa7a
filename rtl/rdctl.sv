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
    output logic        SAE_EN,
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
    logic we_q;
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
            we_q  <= 1'b0;
            RA_Q  <= '0;
            WA_Q  <= '0;
            DIN_Q <= '0;
        end else if (start) begin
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
    // Every output comes straight from its own flip-flop. RWL_EN and SAE_EN
    // are high from a read's E0 to E1. The row path delays RWL_EN so that it
    // reaches the decoder after the address, and SAE_EN is the enable of the
    // clock gate that makes SAE from E1's high phase.

    always_ff @(posedge CLK or negedge rst_n_sync)
        if (!rst_n_sync) begin
            READY  <= 1'b0;
            PCH_B  <= 1'b0;
            RWL_EN <= 1'b0;
            SAE_EN <= 1'b0;
            WWL_EN <= 1'b0;
            WEN    <= 1'b0;
        end else begin
            READY  <= !(start || phase0 || phase1);
            PCH_B  <= start || phase0;
            RWL_EN <= start && RE;
            SAE_EN <= start && RE;
            WWL_EN <= phase0 && we_q;
            WEN    <= start ? WE : (WEN && !phase2);
        end

endmodule
