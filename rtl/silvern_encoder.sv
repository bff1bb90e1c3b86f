// silvern_encoder: thermometer-to-binary encoder of the silvern slice's 15-stage Vernier TDC.
//
// Ports: clk, rst_n, therm[14:0] (therm[k-1] = arbiter q_k), code[3:0].
//
// Function: code = number of ones in therm, registered twice:
//   1. therm_q <= therm      at the capture edge (see CAPTURE_NEGEDGE)
//   2. code    <= ones(therm_q) at the next capture edge
// so a conversion's code appears one full clock period after its therm was captured, at the
// second capture edge (latency 2 capture edges). The ones count is the bubble correction: it is
// monotonic in every bit, so a bubble in the thermometer (a 0 below a 1) costs at most its own
// LSB and never folds the code.
// rst_n: asynchronous, active low; clears both registers (code = 0 during and after reset).
//
// Parameter CAPTURE_NEGEDGE (architecture, "Conversion timing"; set from the ramp's measured
// capture and hold margins at every corner):
//   0 (default): both registers clock on clk rise. The conversion runs while clk is low, so
//      the capture has the setup margin  2.0 ns - last arbiter decision - flop setup.
//   1: both registers clock on clk fall: a conversion's q is captured at the next clk fall,
//      as the next conversion starts, while the arbiters' latches still hold it; the capture
//      has the hold margin  next conversion's first decision - clock latency.
`timescale 1ps / 1ps

module silvern_encoder #(
    parameter bit CAPTURE_NEGEDGE = 1'b0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] therm,
    output logic [3:0]  code
);

    logic [14:0] therm_q;
    logic [3:0]  ones;

    // ones count of the captured thermometer: a sum of the 15 bits (at most 15, fits 4 bits)
    always_comb begin
        ones = 4'd0;
        for (int i = 0; i < 15; i++) begin
            ones = ones + {3'd0, therm_q[i]};
        end
    end

    generate
        if (CAPTURE_NEGEDGE) begin : g_fall
            always_ff @(negedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    therm_q <= '0;
                    code    <= '0;
                end else begin
                    therm_q <= therm;
                    code    <= ones;
                end
            end
        end else begin : g_rise
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    therm_q <= '0;
                    code    <= '0;
                end else begin
                    therm_q <= therm;
                    code    <= ones;
                end
            end
        end
    endgenerate

endmodule
