// trim_ctrl holds the 5-bit trim code of the divider and picks its tap switch.
// The code register loads code on a rising clk edge while we is high, and holds it otherwise.
// Asserting rst_n sets it at once to code 16, the untrimmed ratio of 2/3, without waiting for a clock.
// Only bit k of the active-low sel_n is low when the code is k, and that bit turns on tap k.

// A precision of 1 ns, not finer: in d_cosim ngspice can step back a fraction of a
// nanosecond after the logic has moved on, and the Icarus shim reports any step back
// of more than one tick as a time reversal.
`timescale 1ns/1ns
module trim_ctrl (input logic clk, input logic rst_n, input logic we, input logic [4:0] code, output logic [31:0] sel_n);

  logic [4:0] code_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code_q <= 5'd16;
    else if (we)
      code_q <= code;
  end

  always_comb sel_n = ~(32'd1 << code_q);

endmodule
