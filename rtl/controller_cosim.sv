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

endmodule
