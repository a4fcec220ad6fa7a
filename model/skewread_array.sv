// -----------------------------------------------------------------------------
// skewread_array.sv  real-number model of the array and sense path
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module skewread_array #(
    parameter int TRIP_SEED = 1
) (
    input  logic        CLK,
    input  logic [6:0]  RA_Q,
    input  logic [6:0]  WA_Q,
    input  logic [15:0] DIN_Q,
    input  logic        PCH_B,
    input  logic        RWL_EN,
    input  logic        SAE_EN,
    input  logic        SEL0,
    input  logic        EN0A,
    input  logic        EN0B,
    input  logic        EN1A,
    input  logic        EN1B,
    input  logic        WEN,
    input  logic        WWL_EN,
    output logic [15:0] DOUT
);

    localparam int WORDS   = 128;
    localparam int COLUMNS = 16;

    // =========================================================================
    // Parameters
    // =========================================================================
    // Read at time 0 from the file given by +model_params=FILE, one
    // "name value" pair a line. Delays are from the CLK pin at 50%. The
    // bitline rates are averages over the wordline-to-SAE window of the
    // block runs, so the read-1 differential at SAE is the block run's and
    // the lines are linear in between.

    real supply_v;
    real rwl_delay_ns;            // E0 to selected RWL at 50%
    real sae_delay_ns;            // E1 to SAE at 10% at the column
    real rbl_slew_mv_per_ns;      // selected bitline, read-1
    real droop_mv_per_ns;         // selected bitline, read-0
    real ref_droop_read0_mv_per_ns;   // reference bitline in a read-0
    real ref_droop_read1_mv_per_ns;   // reference bitline in a read-1
    real trip_mean_mv;
    real trip_sigma_mv;
    real sense_to_out_ns;         // SAE to DOUT within 10% of its rail

    localparam int PARAMETERS = 10;

    // Text up to the first #, so a comment after a value is dropped.
    function automatic string strip_comment(input string line);
        for (int index = 0; index < line.len(); index++)
            if (line[index] == "#")
                return line.substr(0, index - 1);
        return line;
    endfunction

    task automatic read_parameters;
        string        path, line, name, text, rest;
        int           file, count, number;
        real          value;
        bit [PARAMETERS-1:0] seen;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "skewread_array: no +model_params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "skewread_array: cannot open %s", path);

        seen   = '0;
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            line = strip_comment(line);
            name = "";
            text = "";
            rest = "";
            count = $sscanf(line, "%s %s %s", name, text, rest);
            if (count > 0) begin
                if (count != 2)
                    $fatal(1, "skewread_array: %s:%0d: expected a name and one value", path, number);

                // a value must be one number with nothing after it
                rest = "";
                if ($sscanf(text, "%f%s", value, rest) != 1)
                    $fatal(1, "skewread_array: %s:%0d: %s is not a number", path, number, text);

                if      (name == "supply_v"                 ) begin supply_v                  = value; seen[0] = 1'b1; end
                else if (name == "rwl_delay_ns"             ) begin rwl_delay_ns              = value; seen[1] = 1'b1; end
                else if (name == "sae_delay_ns"             ) begin sae_delay_ns              = value; seen[2] = 1'b1; end
                else if (name == "rbl_slew_mv_per_ns"       ) begin rbl_slew_mv_per_ns        = value; seen[3] = 1'b1; end
                else if (name == "droop_mv_per_ns"          ) begin droop_mv_per_ns           = value; seen[4] = 1'b1; end
                else if (name == "ref_droop_read0_mv_per_ns") begin ref_droop_read0_mv_per_ns = value; seen[5] = 1'b1; end
                else if (name == "ref_droop_read1_mv_per_ns") begin ref_droop_read1_mv_per_ns = value; seen[9] = 1'b1; end
                else if (name == "trip_mean_mv"             ) begin trip_mean_mv              = value; seen[6] = 1'b1; end
                else if (name == "trip_sigma_mv"            ) begin trip_sigma_mv             = value; seen[7] = 1'b1; end
                else if (name == "sense_to_out_ns"          ) begin sense_to_out_ns           = value; seen[8] = 1'b1; end
                else
                    $fatal(1, "skewread_array: %s:%0d: unknown parameter %s", path, number, name);
            end
        end
        $fclose(file);

        if (!seen[0]) $fatal(1, "skewread_array: %s lacks supply_v", path);
        if (!seen[1]) $fatal(1, "skewread_array: %s lacks rwl_delay_ns", path);
        if (!seen[2]) $fatal(1, "skewread_array: %s lacks sae_delay_ns", path);
        if (!seen[3]) $fatal(1, "skewread_array: %s lacks rbl_slew_mv_per_ns", path);
        if (!seen[4]) $fatal(1, "skewread_array: %s lacks droop_mv_per_ns", path);
        if (!seen[5]) $fatal(1, "skewread_array: %s lacks ref_droop_read0_mv_per_ns", path);
        if (!seen[9]) $fatal(1, "skewread_array: %s lacks ref_droop_read1_mv_per_ns", path);
        if (!seen[6]) $fatal(1, "skewread_array: %s lacks trip_mean_mv", path);
        if (!seen[7]) $fatal(1, "skewread_array: %s lacks trip_sigma_mv", path);
        if (!seen[8]) $fatal(1, "skewread_array: %s lacks sense_to_out_ns", path);
        if (supply_v <= 0.0 || rwl_delay_ns < 0.0 || sae_delay_ns < 0.0 || sense_to_out_ns < 0.0
                || trip_sigma_mv < 0.0)
            $fatal(1, "skewread_array: %s: a supply, delay or sigma is not positive", path);
    endtask

    // =========================================================================
    // Trip points
    // =========================================================================
    // One draw per column latch, from a fixed seed, so every run of the model
    // has the same latches.

    real trip_mv [COLUMNS];

    initial begin
        int seed;

        read_parameters();
        seed = TRIP_SEED;
        for (int column = 0; column < COLUMNS; column++)
            trip_mv[column] = trip_mean_mv + trip_sigma_mv * $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
    end

    // =========================================================================
    // Storage and write
    // =========================================================================

    logic [15:0] memory [WORDS];

    always @(posedge WWL_EN)
        if (WEN === 1'b1) begin
            if ($isunknown(WA_Q)) begin
                for (int row = 0; row < WORDS; row++)
                    memory[row] = 'x;
            end else begin
                memory[WA_Q] = DIN_Q;
            end
        end

    // =========================================================================
    // Wordline and sense enable
    // =========================================================================
    // The row path delays both edges of RWL_EN alike. SAE is E1's CLK high
    // phase through the clock gate, whose latch is open while CLK is low, so
    // the gate holds the SAE_EN of the period before the edge. RWL_EN and
    // SAE_EN fall at E1 in zero delay and must not cut SAE. SAE is then held
    // until precharge starts.

    logic wordline;
    logic wordline_risen;
    logic sae_gate;
    logic sae;
    real  wordline_rise_ns;
    real  wordline_fall_ns;

    initial begin
        wordline       = 1'b0;
        wordline_risen = 1'b0;
        sae            = 1'b0;
    end

    always @(RWL_EN)
        wordline <= #(rwl_delay_ns) RWL_EN;

    always @(posedge wordline) begin
        wordline_rise_ns = $realtime;
        wordline_risen   = 1'b1;
    end

    always @(negedge wordline)
        wordline_fall_ns = $realtime;

    always_latch
        if (!CLK) sae_gate <= SAE_EN;

    always @(posedge CLK)
        if (sae_gate === 1'b1)
            sae <= #(sae_delay_ns) 1'b1;

    always @(negedge PCH_B)
        sae <= 1'b0;

    // =========================================================================
    // Bitlines
    // =========================================================================
    // The selected sector's bitline starts from the supply at the wordline's
    // rise and falls at the read-1 slew or the read-0 droop, and the other
    // sector's bitline, the reference, droops on its keeper. A wordline that
    // falls ahead of SAE stops the fall where it was.
    //
    //   v_selected  = supply - rate x (t - t_rwl),  rate by the stored bit
    //   v_reference = supply - ref_droop x (t - t_rwl),  ref_droop by the stored bit
    //
    // The enabled branches on a side make its bitline look higher, so the
    // latch finds side 0 low where
    //
    //   v_rbl1 - v_rbl0  >  trip_0 - trip_1 + offset
    //
    // with trip_s the S2 trip mean scaled by the setting of side s's
    // branches, and offset the column's own mismatch. The output latch turns
    // side 0 low into DOUT 1 while SEL0 is high, and side 1 low into DOUT 1
    // while it is low. At S2 on the selected side, DOUT is 1 where
    // v_reference - v_selected exceeds the trip point, and a column's offset
    // raises one sector's trip by as much as it lowers the other's.

    real rbl_selected_v  [COLUMNS];
    real rbl_reference_v [COLUMNS];

    // Trip at S1 and S3 against S2, from the skew sweep of 50 samples at tt
    // on the first drawn slice's latch (132.1, 281.1 and 336.4 mV with
    // sector 0 selected), not yet measured on the latch at pitch. The block
    // runs calibrate S2 alone at each corner.
    localparam real S1_RATIO = 0.470;
    localparam real S3_RATIO = 1.197;

    function automatic real branch_trip_mv(input logic branch_a, input logic branch_b);
        case ({branch_a, branch_b})
            2'b01:   return trip_mean_mv;
            2'b10:   return S1_RATIO * trip_mean_mv;
            2'b11:   return S3_RATIO * trip_mean_mv;
            default: return 0.0;
        endcase
    endfunction

    function automatic real bitline_v(input real rate_mv_per_ns, input real elapsed_ns);
        real level;
        level = supply_v - rate_mv_per_ns * elapsed_ns / 1000.0;
        return level < 0.0 ? 0.0 : level;
    endfunction

    always @(negedge PCH_B)
        for (int column = 0; column < COLUMNS; column++) begin
            rbl_selected_v[column]  = supply_v;
            rbl_reference_v[column] = supply_v;
        end

    // a wordline counts from the access that releases precharge
    always @(posedge PCH_B)
        wordline_risen = wordline;

    // =========================================================================
    // Sense and output
    // =========================================================================
    // A read of the row being written in the same access is undefined, and
    // so is a read with an unknown address or stored bit.

    logic [15:0] decision;

    always @(posedge sae) begin
        logic [15:0] word;
        real         elapsed_ns;
        real         rbl0_v, rbl1_v, skew_mv;
        bit          collision, side0_low;

        if (wordline_risen !== 1'b1)
            elapsed_ns = 0.0;
        else if (wordline === 1'b1)
            elapsed_ns = $realtime - wordline_rise_ns;
        else
            elapsed_ns = wordline_fall_ns - wordline_rise_ns;
        collision = WEN === 1'b1 && WA_Q === RA_Q;
        word      = $isunknown(RA_Q) ? 'x : memory[RA_Q];

        skew_mv = branch_trip_mv(EN0A, EN0B) - branch_trip_mv(EN1A, EN1B);

        for (int column = 0; column < COLUMNS; column++) begin
            rbl_reference_v[column] = bitline_v(word[column] ? ref_droop_read1_mv_per_ns
                                                             : ref_droop_read0_mv_per_ns, elapsed_ns);
            rbl_selected_v[column]  = bitline_v(word[column] ? rbl_slew_mv_per_ns : droop_mv_per_ns,
                                                elapsed_ns);
            rbl0_v    = RA_Q[6] ? rbl_reference_v[column] : rbl_selected_v[column];
            rbl1_v    = RA_Q[6] ? rbl_selected_v[column]  : rbl_reference_v[column];
            side0_low = 1000.0 * (rbl1_v - rbl0_v) > skew_mv + trip_mv[column] - trip_mean_mv;
            if (collision || $isunknown(word[column]) || $isunknown({SEL0, EN0A, EN0B, EN1A, EN1B}))
                decision[column] = 1'bx;
            else
                decision[column] = SEL0 ? side0_low : !side0_low;
        end

        DOUT <= #(sense_to_out_ns) decision;
    end

endmodule
