`timescale 1ns / 1ps

module logic_tb;

  localparam int SEEDS = 12;
  localparam int CLOCKS_PER_SEED = 3000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic run = 1'b0;
  logic lo1 = 1'b0;
  logic lo2 = 1'b0;
  logic force_en = 1'b0;
  logic [1:0] force_mode = 2'd0;
  logic [3:0] split, split_model;
  logic [2:0] sel, sel_model;

  int failures = 0;
  int compared = 0;
  int steps_seen = 0;

  controller dut (.*);

  controller_model model (
      .clk, .rst_n, .run, .lo1, .lo2, .force_en, .force_mode,
      .split(split_model), .sel(sel_model)
  );

  always #500 clk = ~clk;

  function automatic int stages_of(logic [3:0] pattern);
    case (pattern)
      4'b1101: return 2;
      4'b1010: return 3;
      4'b0100: return 4;
      default: return 0;
    endcase
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0t ns: %s (split %b, sel %b; model %b, %b)", $time, what, split, sel, split_model, sel_model);
  endtask

  // compared in the middle of every clock period
  int stages_before = 2;
  always @(negedge clk) begin
    compared++;
    if (split !== split_model || sel !== sel_model) fail("differs from the reference model");
    if (stages_of(split) == 0) fail("split is no configuration");
    if (rst_n && run && stages_of(split) != 0) begin
      int change;
      change = stages_of(split) - stages_before;
      if (change > 1 || change < -1) fail("configuration moved more than one step");
      if (change != 0) steps_seen++;
    end
    if (sel == 3'b000) fail("no source path selected");
    stages_before = (stages_of(split) == 0) ? stages_before : stages_of(split);
  end

  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic reset_pulse();
    @(negedge clk);
    #(100 + $urandom_range(0, 300));
    if ($urandom_range(0, 1)) rst_n = 1'b0;
    else run = 1'b0;
    clocks($urandom_range(1, 4));
    #($urandom_range(0, 400));
    rst_n = 1'b1;
    run = 1'b1;
  endtask

  // flags follow the detector's order: lo2 then lo1 going up, the reverse going down, with glitches
  task automatic random_sequence(input int clocks_total);
    int done;
    done = 0;
    while (done < clocks_total) begin
      int hold, choice;
      choice = $urandom_range(0, 99);
      @(negedge clk);
      if (choice < 30) begin
        case ($urandom_range(0, 2))
          0: {lo2, lo1} = 2'b00;
          1: {lo2, lo1} = 2'b10;
          default: {lo2, lo1} = 2'b11;
        endcase
        hold = $urandom_range(9, 40);
      end else if (choice < 55) begin
        {lo2, lo1} = 2'($urandom_range(0, 3));
        hold = $urandom_range(1, 8);
      end else if (choice < 75) begin
        force_en = $urandom_range(0, 1);
        force_mode = 2'($urandom_range(0, 3));
        hold = $urandom_range(1, 30);
      end else if (choice < 78) begin
        reset_pulse();
        hold = $urandom_range(3, 20);
      end else begin
        hold = $urandom_range(1, 12);
      end
      clocks(hold);
      done += hold + 1;
    end
  endtask

  initial begin
    int seed;

    // directed: up and down through every configuration, then force against each request
    #1;
    rst_n = 1'b0;
    run = 1'b0;
    clocks(3);
    rst_n = 1'b1;
    run = 1'b1;
    clocks(30);
    {lo2, lo1} = 2'b11;
    clocks(40);
    {lo2, lo1} = 2'b10;
    clocks(40);
    {lo2, lo1} = 2'b00;
    clocks(40);
    force_en = 1'b1;
    for (int mode = 0; mode < 4; mode++) begin
      force_mode = 2'(mode);
      for (int flags = 0; flags < 4; flags++) begin
        {lo2, lo1} = 2'(flags);
        clocks(40);
      end
    end
    force_en = 1'b0;

    // random sequences from fixed seeds
    for (int index = 0; index < SEEDS; index++) begin
      seed = 1000 + 17 * index;
      void'($urandom(seed));
      random_sequence(CLOCKS_PER_SEED);
    end

    if (steps_seen < 50) fail($sformatf("only %0d configuration steps were exercised", steps_seen));
    $display("compared = %0d", compared);
    $display("steps = %0d", steps_seen);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
