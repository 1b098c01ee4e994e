`timescale 1ns / 1ps

module controller_tb;

  localparam logic [3:0] SPLIT_TWO = 4'b1101;
  localparam logic [3:0] SPLIT_THREE = 4'b1010;
  localparam logic [3:0] SPLIT_FOUR = 4'b0100;
  localparam logic [2:0] PATH_TWO = 3'b001;
  localparam logic [2:0] PATH_THREE = 3'b010;
  localparam logic [2:0] PATH_FOUR = 3'b100;

  logic clk = 1'b0;
  logic rst_n;
  logic run;
  logic lo1 = 1'b0;
  logic lo2 = 1'b0;
  logic force_en = 1'b0;
  logic [1:0] force_mode = 2'd0;
  logic [3:0] split;
  logic [2:0] sel;

  integer failures = 0;
  integer unknowns = 0;
  logic checking = 1'b0;
  logic saw_three;

  controller dut (.*);

  always #500 clk = ~clk;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL at %0t ns: %s (split %b, sel %b)", $time, what, split, sel);
  endtask

  task automatic ticks(input integer count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic expect_state(input logic [3:0] want_split, input logic [2:0] want_sel, input string what);
    if (split !== want_split || sel !== want_sel) fail(what);
  endtask

  // flags change at the next falling clock edge
  task automatic set_flags(input logic low, input logic high);
    @(negedge clk);
    lo1 = low;
    lo2 = high;
  endtask

  // 2 clocks of synchroniser, 8 samples, one step, then two more clocks for the sel change
  task automatic settle();
    ticks(40);
  endtask

  task automatic start();
    rst_n = 1'b0;
    run = 1'b0;
    ticks(3);
    @(negedge clk);
    rst_n = 1'b1;
    run = 1'b1;
    ticks(3);
  endtask

  // no unknowns on the outputs, ever
  always @(split or sel) begin
    if (checking && ($isunknown(split) || $isunknown(sel))) begin
      unknowns = unknowns + 1;
      fail("unknown output");
    end
  end

  // every sel change either adds a path or drops one, and a path is always on
  logic [2:0] sel_before;
  always @(posedge clk) begin
    sel_before <= sel;
  end
  always @(negedge clk) begin
    if (checking && rst_n && run) begin
      if (sel == 3'b000) fail("no source path selected");
      if (sel != sel_before && (sel & sel_before) == 3'b000) fail("sel broke before make");
      if (sel != sel_before && (sel & sel_before) != sel_before && (sel & sel_before) != sel)
        fail("sel changed paths in one clock");
    end
  end

  initial begin
    // reset, before and after clocks
    #1;
    rst_n = 1'b0;
    run = 1'b0;
    #1;
    checking = 1'b1;
    if ($isunknown(split) || $isunknown(sel)) begin
      unknowns = unknowns + 1;
      fail("unknown output in reset before a clock");
    end
    expect_state(SPLIT_TWO, PATH_FOUR, "reset gives 2S on the 4S path");
    ticks(5);
    expect_state(SPLIT_TWO, PATH_FOUR, "reset holds 2S on the 4S path");

    // first decision moves the source to the configuration's own path
    start();
    expect_state(SPLIT_TWO, PATH_FOUR, "4S path kept until the first decision");
    settle();
    expect_state(SPLIT_TWO, PATH_TWO, "first decision of 2S selects the 2S path");

    // one step at a time from 2S to 4S
    set_flags(1, 1);
    saw_three = 1'b0;
    repeat (60) begin
      ticks(1);
      if (split === SPLIT_THREE) saw_three = 1'b1;
      if (split === SPLIT_FOUR && !saw_three) fail("2S to 4S skipped 3S");
    end
    if (!saw_three) fail("2S to 4S never passed through 3S");
    expect_state(SPLIT_FOUR, PATH_FOUR, "both flags high give 4S");

    // make-before-break seen as an explicit overlap
    set_flags(0, 1);
    begin : overlap
      logic overlapped;
      overlapped = 1'b0;
      repeat (40) begin
        ticks(1);
        if (sel === (PATH_FOUR | PATH_THREE)) overlapped = 1'b1;
      end
      if (!overlapped) fail("4S to 3S sel change had no overlap");
    end
    expect_state(SPLIT_THREE, PATH_THREE, "lo2 alone gives 3S");

    // debounce: glitches up to 7 clocks long change nothing
    for (int width = 1; width <= 7; width++) begin
      set_flags(0, 0);
      repeat (width - 1) @(negedge clk);
      set_flags(0, 1);
      repeat (16) begin
        ticks(1);
        expect_state(SPLIT_THREE, PATH_THREE, $sformatf("a %0d-clock glitch changed the configuration", width));
      end
    end
    set_flags(0, 0);
    settle();
    expect_state(SPLIT_TWO, PATH_TWO, "both flags low give 2S");

    // impossible flag pair reads as 2S
    set_flags(1, 0);
    settle();
    expect_state(SPLIT_TWO, PATH_TWO, "lo1 alone gives 2S");

    // force never raises the stage count
    force_mode = 2'd2;
    force_en = 1'b1;
    set_flags(0, 0);
    settle();
    expect_state(SPLIT_TWO, PATH_TWO, "force 4S with both flags low gives 2S");

    set_flags(1, 1);
    force_mode = 2'd1;
    ticks(80);
    expect_state(SPLIT_THREE, PATH_THREE, "force 3S while the detector asks 4S gives 3S");

    force_mode = 2'd2;
    set_flags(0, 1);
    ticks(80);
    expect_state(SPLIT_THREE, PATH_THREE, "force 4S while the detector asks 3S gives 3S");

    force_mode = 2'd3;
    set_flags(1, 1);
    ticks(80);
    expect_state(SPLIT_TWO, PATH_TWO, "force mode 3 gives 2S");

    force_mode = 2'd0;
    ticks(80);
    expect_state(SPLIT_TWO, PATH_TWO, "force 2S while the detector asks 4S gives 2S");

    force_en = 1'b0;
    ticks(80);
    expect_state(SPLIT_FOUR, PATH_FOUR, "force released returns to 4S");

    // run low resets at once, without a clock
    @(negedge clk);
    #100;
    run = 1'b0;
    #10;
    expect_state(SPLIT_TWO, PATH_FOUR, "run low resets to 2S on the 4S path");
    ticks(5);
    expect_state(SPLIT_TWO, PATH_FOUR, "run low holds reset");

    // rst_n low resets as well, from 4S
    run = 1'b1;
    ticks(60);
    expect_state(SPLIT_FOUR, PATH_FOUR, "back to 4S after run returns");
    @(negedge clk);
    #100;
    rst_n = 1'b0;
    #10;
    expect_state(SPLIT_TWO, PATH_FOUR, "rst_n low resets to 2S on the 4S path");
    rst_n = 1'b1;
    ticks(60);

    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
