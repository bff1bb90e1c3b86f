// encoder_reset_tb: Icarus reset test of rtl/silvern_encoder.sv (rst_n: asynchronous, active low).
//
// Built once for each capture edge, like encoder_tb (-P encoder_reset_tb.CAPTURE_NEGEDGE=1|0).
// Clock 4 ns (250 MS/s); capture edges at 2 ns + k * 4 ns.
//
// Resets:
//   at time 0, with therm all ones and the registers never written (x), before any clk edge;
//   mid-operation, after 8 cycles of patterns whose codes are non-zero, asserted at four instants:
//     mid-period (the non-capture edge + 500 ps), 1 ps after a capture edge, on a capture edge
//     (the same time step as the clk edge), and 2 ps before a capture edge.
// In each, rst_n stays low through two capture edges and rises at a non-capture edge + 1 ns.
//
// Checks (every bit of code, 4-state):
//   while rst_n is low: 1 ps after it falls (before any clk edge for all but the edge-coincident
//     case), 1 ps after each of the two capture edges in reset, and 1 ps before it rises;
//   after it rises: 1 ps after, and 1 ps after the first capture edge (therm_q was cleared, so
//     the code is still 0), then 1 ps after the second capture edge the code is the ones count
//     of the therm taken at the first one (2 capture edges of latency, as out of reset).
// Prints (name = integer, nothing else but up to 10 "mismatch:" lines):
//   unknown_after_reset  code bits read x or z at the in-reset and after-reset checks
//   nonzero_after_reset  code bits read 1 there
//   failures             nonzero_after_reset plus codes after the second edge that differ from
//                        the ones count
//   resets, checks       resets applied, code words read at the checks above
//   capture_negedge      the build's capture edge (1: clk fall)
`timescale 1ps / 1ps

module encoder_reset_tb #(
    parameter bit CAPTURE_NEGEDGE = 1'b1
);

    localparam int PERIOD = 4000;        // ps: 250 MS/s
    localparam int HALF   = PERIOD / 2;

    logic        clk;
    logic        rst_n;
    logic [14:0] therm;
    logic [3:0]  code;

    silvern_encoder #(.CAPTURE_NEGEDGE(CAPTURE_NEGEDGE)) dut (
        .clk(clk), .rst_n(rst_n), .therm(therm), .code(code)
    );

    // capture edges at HALF + k * PERIOD: clk starts high for a fall capture, low for a rise
    initial clk = CAPTURE_NEGEDGE;
    always #(HALF) clk = ~clk;

    int unknown_bits, nonzero_bits, late_failures, resets, checks, shown;

    task automatic capture_edge();
        if (CAPTURE_NEGEDGE) @(negedge clk);
        else @(posedge clk);
    endtask

    // a code that must be 0: count its unknown and its set bits
    task automatic check_zero(input string where);
        checks++;
        for (int b = 0; b < 4; b++) begin
            if ($isunknown(code[b])) unknown_bits++;
            else if (code[b]) nonzero_bits++;
        end
        if (code !== 4'd0 && shown < 10) begin
            $display("mismatch: reset %0d, %s: code %b, want 0000", resets, where, code);
            shown++;
        end
    endtask

    // from rst_n's fall (already applied) to the first code after reset
    task automatic hold_and_release(input logic [14:0] after);
        #1 check_zero("1 ps after rst_n fell");
        capture_edge();
        #1 check_zero("1 ps after the 1st capture edge in reset");
        capture_edge();
        #1 check_zero("1 ps after the 2nd capture edge in reset");
        #(HALF - 1);                 // the non-capture edge
        therm = after;
        #(PERIOD / 4 - 1) check_zero("1 ps before rst_n rose");
        #1 rst_n = 1'b1;
        #1 check_zero("1 ps after rst_n rose");
        capture_edge();
        #1 check_zero("1 ps after the 1st capture edge out of reset");
        therm = 15'h5a5a;            // must not reach the code before the next capture edge
        capture_edge();
        #1 checks++;
        if (code !== 4'($countones(after))) begin
            late_failures++;
            if (shown < 10) begin
                $display("mismatch: reset %0d, 1 ps after the 2nd capture edge out of reset: code %b, want %0d",
                         resets, code, $countones(after));
                shown++;
            end
        end
    endtask

    // some cycles of conversions with non-zero codes, ending at a capture edge + 1 ps
    task automatic run_cycles(input int n, input int seed);
        for (int k = 0; k < n; k++) begin
            capture_edge();
            #(HALF) therm = 15'((seed + k * 9973) % 32768) | 15'h0001;
        end
        capture_edge();
        #1;
    endtask

    initial begin
        unknown_bits = 0; nonzero_bits = 0; late_failures = 0;
        resets = 0; checks = 0; shown = 0;

        // 1. at time 0: rst_n falls in the non-blocking region of time 0, after the encoder's
        //    processes wait on it; the registers have never been written
        therm = '1;
        rst_n <= 1'b0;
        resets++;
        hold_and_release(15'h7fff);

        // 2. mid-period
        run_cycles(8, 101);
        #(HALF + 500 - 1) rst_n = 1'b0;
        resets++;
        hold_and_release(15'h00ff);

        // 3. 1 ps after a capture edge
        run_cycles(8, 202);
        rst_n = 1'b0;
        resets++;
        hold_and_release(15'h0f0f);

        // 4. on a capture edge (same time step as the clk edge)
        run_cycles(8, 303);
        #(PERIOD - 1) rst_n = 1'b0;
        resets++;
        hold_and_release(15'h7ffe);

        // 5. 2 ps before a capture edge
        run_cycles(8, 404);
        #(PERIOD - 3) rst_n = 1'b0;
        resets++;
        hold_and_release(15'h0001);

        $display("capture_negedge = %0d", CAPTURE_NEGEDGE);
        $display("unknown_after_reset = %0d", unknown_bits);
        $display("nonzero_after_reset = %0d", nonzero_bits);
        $display("failures = %0d", nonzero_bits + late_failures);
        $display("resets = %0d", resets);
        $display("checks = %0d", checks);
        $finish(0);
    end

endmodule
