`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic run;
  logic lo1;
  logic lo2;
  logic force_en;
  logic [1:0] force_mode;
  logic [3:0] split;
  logic [2:0] sel;

  int unknowns = 0;
  int samples = 0;
  logic checking = 1'b0;

  controller dut (.*);

  always #500 clk = ~clk;

  // every input but the clock is unknown until reset, and the outputs must be known from then on
  always @(negedge clk or posedge checking) begin
    if (checking) begin
      samples++;
      if ($isunknown(split) || $isunknown(sel)) begin
        unknowns++;
        if (unknowns <= 10) $display("unknown output at %0t ns: split %b, sel %b", $time, split, sel);
      end
    end
  end

  task automatic drive_inputs(input int seed);
    void'($urandom(seed));
    repeat (200) begin
      @(negedge clk);
      {lo2, lo1} = 2'($urandom_range(0, 3));
      force_en = $urandom_range(0, 1);
      force_mode = 2'($urandom_range(0, 3));
    end
  endtask

  initial begin
    // reset by rst_n while run is still unknown
    #1200;
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    repeat (3) @(negedge clk);
    run = 1'b1;
    rst_n = 1'b1;
    drive_inputs(7);

    // reset by run alone
    checking = 1'b0;
    {rst_n, run, lo1, lo2, force_en, force_mode} = 'x;
    repeat (2) @(negedge clk);
    run = 1'b0;
    #1;
    checking = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    run = 1'b1;
    drive_inputs(11);

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
