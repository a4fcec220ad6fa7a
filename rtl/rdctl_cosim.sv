// -----------------------------------------------------------------------------
// rdctl_cosim.sv  rdctl wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------
// The Icarus shim keeps each port in one 32-bit word, so the pins are split
// over two input and two output ports of at most 32 bits. The shim lays the
// ports end to end in declaration order with the leftmost bit first, and each
// range ascends, so element k of the d_cosim vectors is the k-th pin of the
// control subcircuit in both directions.

`timescale 1ps/1ps

module rdctl_cosim (
    input  logic [0:17] request,    // CLK RST_N RE RA0..RA6 WE WA0..WA6
    input  logic [0:17] payload,    // DIN0..DIN15 SKEW0 SKEW1
    output logic [0:29] registered, // RA_Q0..RA_Q6 WA_Q0..WA_Q6 DIN_Q0..DIN_Q15
    output logic [0:10] cycle       // PCH_B RWL_EN SAE_EN SEL0 EN0A EN0B EN1A EN1B WEN WWL_EN READY
);

    logic [6:0]  ra, wa, ra_q, wa_q;
    logic [15:0] din, din_q;

    // bus bit k on pin k
    always_comb begin
        for (int k = 0; k < 7; k++) begin
            ra[k]             = request[3 + k];
            wa[k]             = request[11 + k];
            registered[k]     = ra_q[k];
            registered[7 + k] = wa_q[k];
        end
        for (int k = 0; k < 16; k++) begin
            din[k]             = payload[k];
            registered[14 + k] = din_q[k];
        end
    end

    rdctl core (
        .CLK    (request[0]),
        .RST_N  (request[1]),
        .RE     (request[2]),
        .RA     (ra),
        .WE     (request[10]),
        .WA     (wa),
        .DIN    (din),
        .SKEW   ({payload[17], payload[16]}),
        .RA_Q   (ra_q),
        .WA_Q   (wa_q),
        .DIN_Q  (din_q),
        .PCH_B  (cycle[0]),
        .RWL_EN (cycle[1]),
        .SAE_EN (cycle[2]),
        .SEL0   (cycle[3]),
        .EN0A   (cycle[4]),
        .EN0B   (cycle[5]),
        .EN1A   (cycle[6]),
        .EN1B   (cycle[7]),
        .WEN    (cycle[8]),
        .WWL_EN (cycle[9]),
        .READY  (cycle[10])
    );

endmodule
