// encoder_tb: self-checking Icarus bench of rtl/silvern_encoder.sv over every 15-bit input.
//
// All 32768 therm patterns go through the capture and output registers at 250 MS/s (4 ns
// period), one pattern a clock, in the order n * 12345 mod 2^15 (12345 is odd, so every pattern
// comes once, and neighbouring codes differ more than in counting order). Built once for each
// capture edge: -P encoder_tb.CAPTURE_NEGEDGE=1 (the slice's build) and =0.
//
// Latency: therm is driven at the non-capture edge, half a period from any capture edge.
// Pattern k is taken into therm_q at capture edge k and its code must be on the pins 1 ps after
// capture edge k+1 and still there 1 ps before capture edge k+2 (2 capture edges, held for the
// whole period). A code read one edge early or late, or changing at the other clk edge, is a
// failure; so is any x or z bit (the compare is ===).
//
// The rule checked, for every pattern p (both must hold, else the cycle is one failure):
//   1. code == ones(p), the number of ones in p ($countones, written apart from the RTL's adder).
//      The ones count is the architecture's bubble correction: each bit moves it by exactly one,
//      so it is monotonic in every arbiter's decision and never folds.
//   2. the bubble rule, on the pins alone: if p is d bits from its nearest thermometer patterns
//      (t_j = j ones from therm[0] up, j = 0..15), the code lies within d LSB of the code j of one
//      of them. A bubble (a non-thermometer pattern: a 0 below a 1) thus costs at most its own
//      LSB, d of them at most d LSB; a thermometer pattern (d = 0) reads exactly j. A top-one
//      (priority) encoder would fail here: one late arbiter above the edge would move its code
//      by up to 14 LSB.
//
// Prints (name = integer, nothing else but up to 10 "mismatch:" lines):
//   failures           cycles whose code broke rule 1 or 2
//   rule_failures      cycles whose code broke rule 1
//   bubble_failures    cycles whose code broke rule 2
//   patterns           distinct patterns whose code was checked (counted here, over all 2^15)
//   bubble_patterns    of those, the non-thermometer ones
//   capture_negedge    the build's capture edge (1: clk fall)
`timescale 1ps / 1ps

module encoder_tb #(
    parameter bit CAPTURE_NEGEDGE = 1'b1
);

    localparam int PERIOD = 4000;        // ps: 250 MS/s
    localparam int HALF   = PERIOD / 2;
    localparam int N      = 1 << 15;     // every 15-bit input
    localparam int STEP   = 12345;       // odd: n * STEP mod N is a permutation of 0 .. N-1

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

    function automatic logic [14:0] pattern(input int k);
        return 15'((k * STEP) % N);
    endfunction

    // thermometer pattern with j ones from therm[0] up
    function automatic logic [14:0] thermometer(input int j);
        return 15'((32'd1 << j) - 1);
    endfunction

    // rule 2 on the code read at the pins
    function automatic bit bubble_ok(input logic [14:0] p, input logic [3:0] c);
        int d, dj, lo;
        bit ok;
        if ($isunknown(c)) return 1'b0;
        d = 16;
        for (int j = 0; j <= 15; j++) begin
            dj = $countones(p ^ thermometer(j));
            if (dj < d) d = dj;
        end
        ok = 1'b0;
        for (int j = 0; j <= 15; j++) begin
            if ($countones(p ^ thermometer(j)) == d) begin
                lo = (int'(c) > j) ? int'(c) - j : j - int'(c);
                if (lo <= d) ok = 1'b1;
            end
        end
        return ok;
    endfunction

    function automatic bit is_thermometer(input logic [14:0] p);
        for (int j = 0; j <= 15; j++) if (p == thermometer(j)) return 1'b1;
        return 1'b0;
    endfunction

    bit          seen [N];
    int          failures, rule_failures, bubble_failures, patterns, bubble_patterns, shown;
    logic [3:0]  code_early, code_late, want;
    logic [14:0] p;

    task automatic capture_edge();
        if (CAPTURE_NEGEDGE) @(negedge clk);
        else @(posedge clk);
    endtask

    initial begin
        failures = 0; rule_failures = 0; bubble_failures = 0;
        patterns = 0; bubble_patterns = 0; shown = 0;
        for (int i = 0; i < N; i++) seen[i] = 1'b0;

        // reset through two capture edges, released at a non-capture edge (its own bench checks it)
        rst_n <= 1'b0;
        therm = '0;
        capture_edge();
        capture_edge();
        #(HALF);
        rst_n = 1'b1;
        therm = pattern(0);          // half a period ahead of capture edge 0

        for (int k = 0; k <= N; k++) begin
            capture_edge();          // capture edge k: therm_q <= pattern(k), code <= ones(pattern(k-1))
            #1 code_early = code;
            #(HALF - 1) therm = (k + 1 < N) ? pattern(k + 1) : '0;
            #(HALF - 1) code_late = code;    // 1 ps before capture edge k+1
            if (k >= 1) begin
                p = pattern(k - 1);
                want = 4'($countones(p));
                if (!(code_early === want && code_late === want)) rule_failures++;
                if (!(code_early === code_late && bubble_ok(p, code_late))) bubble_failures++;
                if (!(code_early === want && code_late === want && bubble_ok(p, code_late))) begin
                    failures++;
                    if (shown < 10) begin
                        $display("mismatch: therm %015b want %0d read %b after the edge, %b before the next",
                                 p, want, code_early, code_late);
                        shown++;
                    end
                end
                if (!seen[p]) begin
                    seen[p] = 1'b1;
                    patterns++;
                    if (!is_thermometer(p)) bubble_patterns++;
                end
            end
        end

        $display("capture_negedge = %0d", CAPTURE_NEGEDGE);
        $display("failures = %0d", failures);
        $display("rule_failures = %0d", rule_failures);
        $display("bubble_failures = %0d", bubble_failures);
        $display("patterns = %0d", patterns);
        $display("bubble_patterns = %0d", bubble_patterns);
        $finish(0);
    end

endmodule
