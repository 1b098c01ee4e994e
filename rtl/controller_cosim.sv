// 10 ns ticks in every module: the Icarus shim of d_cosim reports an error whenever
// ngspice steps back by more than one tick, and the benches cap the step at 10 ns
`timescale 10ns / 10ns

// one input and one output vector, so that d_cosim sees the ports in a fixed order
module controller_cosim (
    input  logic [7:0] din,
    output logic [6:0] dout
);

  logic [3:0] split;
  logic [2:0] sel;

  controller core (
      .clk(din[0]),
      .rst_n(din[1]),
      .run(din[2]),
      .lo1(din[3]),
      .lo2(din[4]),
      .force_en(din[5]),
      .force_mode(din[7:6]),
      .split(split),
      .sel(sel)
  );

  assign dout = {sel, split};

  // A bench that starts near its operating point names the configuration, in stages, in
  // controller_start.txt. The state is set once the reset is released, as if the debounce had
  // already chosen it; without the file the controller starts from reset as built.
  initial begin : preset
    integer file, found, stages;
    file = $fopen("controller_start.txt", "r");
    if (file != 0) begin
      found = $fscanf(file, "%d", stages);
      $fclose(file);
      if (found != 1 || stages < 2 || stages > 4) $fatal(1, "controller_start.txt: no configuration of 2 to 4 stages");
      @(posedge core.reset_n);
      @(negedge din[0]);
      core.config_now = 2'(stages - 2);
      core.held_request = 2'(stages - 2);
      core.last_request = 2'(stages - 2);
      core.decided = 1'b1;
      core.stable_count = 3'd0;
    end
  end

endmodule
