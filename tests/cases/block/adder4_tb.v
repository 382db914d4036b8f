// Gate-level test of the proof block (flow/adder4_netlist.tcl): sums for a set of vectors
// streamed one per clock, then a scan test (shift a pattern through the chain, shift in,
// capture, shift out).  Prints "PASS ..." or "FAIL ..." lines and ends with a verdict.
`timescale 1ns/1ps
module adder4_tb;
  localparam N = 35;          // flops in the scan chain
  localparam LAT = 5;         // inputs before edge k -> outputs after edge k+4
  reg CLK = 0, RESET_B = 0, EN = 1, SCAN_IN = 0, SCAN_EN = 0, CIN = 0;
  reg [3:0] A = 0, B = 0;
  wire [3:0] SUM; wire COUT, SCAN_OUT;
  integer errors = 0, i, k;
  reg [4:0] expect_q [0:63];
  reg [N-1:0] pat, got;
  reg [8:0] in_cap;

  adder4 dut (.CLK(CLK), .RESET_B(RESET_B), .EN(EN), .SCAN_IN(SCAN_IN), .SCAN_EN(SCAN_EN),
              .A(A), .B(B), .CIN(CIN), .SUM(SUM), .COUT(COUT), .SCAN_OUT(SCAN_OUT));
  always #5 CLK = ~CLK;      // edges at 5, 15, 25, ...

  task step; begin @(posedge CLK); #2; end endtask

  initial begin
    #12 RESET_B = 1;
    // ---- sums: 40 vectors, the 36 corners of interest first, then pseudo-random --------
    for (i = 0; i < 40 + LAT; i = i + 1) begin
      if (i < 40) begin
        case (i)
          0: {A, B, CIN} = {4'd15, 4'd15, 1'b1};
          1: {A, B, CIN} = {4'd0, 4'd0, 1'b0};
          2: {A, B, CIN} = {4'd15, 4'd0, 1'b1};
          3: {A, B, CIN} = {4'd8, 4'd8, 1'b0};
          4: {A, B, CIN} = {4'd5, 4'd10, 1'b1};
          default: {A, B, CIN} = $random;
        endcase
        expect_q[i] = A + B + CIN;
      end
      step;
      if (i >= LAT - 1 && i - (LAT - 1) < 40) begin
        k = i - (LAT - 1);
        if ({COUT, SUM} !== expect_q[k]) begin
          errors = errors + 1;
          $display("FAIL vector %0d: got %b expected %b", k, {COUT, SUM}, expect_q[k]);
        end
      end
    end
    if (errors == 0) $display("PASS sums: 40 vectors");
    // ---- scan: a pattern through the whole chain ----------------------------------------
    pat = {$random, $random};
    SCAN_EN = 1;
    for (i = 0; i < N; i = i + 1) begin SCAN_IN = pat[i]; step; end
    for (i = 0; i < N; i = i + 1) begin got[i] = SCAN_OUT; SCAN_IN = 0; step; end
    if (got !== pat) begin errors = errors + 1; $display("FAIL scan shift: %b expected %b", got, pat); end
    else $display("PASS scan shift: %0d bits", N);
    // ---- scan: capture the inputs into the input registers, shift them out --------------
    {A, B, CIN} = 9'b1011_0110_1;
    in_cap = {CIN, B[3], A[3], B[2], A[2], B[1], A[1], B[0], A[0]};  // chain positions 8..0
    SCAN_EN = 0; step;        // capture
    SCAN_EN = 1;
    for (i = 0; i < N; i = i + 1) begin got[N-1-i] = SCAN_OUT; step; end
    if (got[8:0] !== in_cap) begin errors = errors + 1; $display("FAIL scan capture: %b expected %b", got[8:0], in_cap); end
    else $display("PASS scan capture: input registers");
    if (errors == 0) $display("VERDICT pass"); else $display("VERDICT fail: %0d errors", errors);
    $finish;
  end
endmodule
