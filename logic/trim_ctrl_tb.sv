`timescale 1ns/1ps

// Self-checking testbench of trim_ctrl, for the RTL and the gate-level netlist
module trim_ctrl_tb;

  localparam time PERIOD = 100;
  localparam logic [4:0] RESET_CODE = 5'd16;

  // rst_n starts high, because a reset already low at time 0 gives the register no negedge
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic we = 1'b0;
  logic [4:0] code = 5'd0;
  logic [31:0] sel_n;

  trim_ctrl dut (.clk(clk), .rst_n(rst_n), .we(we), .code(code), .sel_n(sel_n));

  logic [4:0] model_code;
  integer failures = 0;
  integer unknown_outputs = 0;

  always #(PERIOD / 2) clk = ~clk;

  // sel_n against the model
  task automatic check(input string what);
    logic [31:0] expected;
    integer lows;
    expected = ~(32'd1 << model_code);
    lows = 0;
    for (int k = 0; k < 32; k++) if (sel_n[k] === 1'b0) lows++;
    if (sel_n !== expected || lows != 1) begin
      failures++;
      $display("mismatch at %t, %s: sel_n %b, expected %b (code %0d)", $time, what, sel_n, expected, model_code);
    end
  endtask

  // X or Z on any output bit
  task automatic check_known(input string what);
    for (int k = 0; k < 32; k++)
      if ($isunknown(sel_n[k])) begin
        unknown_outputs++;
        $display("unknown output at %t, %s: sel_n[%0d] is %b", $time, what, k, sel_n[k]);
      end
  endtask

  // inputs move on the falling edge, half a period from the register's edge
  task automatic write_code(input logic [4:0] value);
    @(negedge clk);
    code = value;
    we = 1'b1;
    @(negedge clk);
    we = 1'b0;
    if (rst_n) model_code = value;
    #(PERIOD / 4);
    check($sformatf("after writing %0d", value));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    model_code = RESET_CODE;

    // reset asserted between clock edges
    #(PERIOD / 4);
    rst_n = 1'b0;
    #(PERIOD / 10);
    check_known("reset asserted");
    check("reset asserted");

    // write while reset is held
    @(negedge clk);
    code = 5'd5;
    we = 1'b1;
    repeat (3) @(negedge clk);
    we = 1'b0;
    #(PERIOD / 4);
    check("write during reset");

    // reset released
    rst_n = 1'b1;
    #(PERIOD / 10);
    check_known("reset released");
    check("reset released");
    @(negedge clk);
    #(PERIOD / 4);
    check("one edge after release");

    // every code, up and then down
    for (int value = 0; value < 32; value++) write_code(value[4:0]);
    for (int value = 31; value >= 0; value -= 3) write_code(value[4:0]);

    // we low holds the code
    write_code(5'd9);
    for (int value = 0; value < 32; value++) begin
      @(negedge clk);
      code = value[4:0];
      #(PERIOD / 4);
      check($sformatf("we low, code %0d offered", value));
    end

    // second reset from a written code
    write_code(5'd3);
    #(PERIOD / 10);
    rst_n = 1'b0;
    model_code = RESET_CODE;
    #(PERIOD / 10);
    check_known("second reset asserted");
    check("second reset asserted");
    @(negedge clk);
    rst_n = 1'b1;
    #(PERIOD / 10);
    check_known("second reset released");
    check("second reset released");
    write_code(5'd31);
    write_code(5'd0);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
