`timescale 10ns / 10ns

module controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       lo1,
    input  logic       lo2,
    input  logic       force_en,
    input  logic [1:0] force_mode,
    output logic [3:0] split,
    output logic [2:0] sel
);

  // configurations, ordered by number of stages
  localparam logic [1:0] TWO = 2'd0;
  localparam logic [1:0] THREE = 2'd1;
  localparam logic [1:0] FOUR = 2'd2;

  localparam logic [3:0] SPLIT_TWO = 4'b1101;
  localparam logic [3:0] SPLIT_THREE = 4'b1010;
  localparam logic [3:0] SPLIT_FOUR = 4'b0100;

  localparam logic [2:0] PATH_TWO = 3'b001;
  localparam logic [2:0] PATH_THREE = 3'b010;
  localparam logic [2:0] PATH_FOUR = 3'b100;

  function automatic logic [3:0] split_of(logic [1:0] config_stages);
    case (config_stages)
      THREE:   return SPLIT_THREE;
      FOUR:    return SPLIT_FOUR;
      default: return SPLIT_TWO;
    endcase
  endfunction

  function automatic logic [2:0] path_of(logic [1:0] config_stages);
    case (config_stages)
      THREE:   return PATH_THREE;
      FOUR:    return PATH_FOUR;
      default: return PATH_TWO;
    endcase
  endfunction

  // reset: asserted at once, released on the clock
  logic reset_request_n;
  logic [1:0] reset_sync;
  logic reset_n;

  assign reset_request_n = rst_n & run;

  always_ff @(posedge clk or negedge reset_request_n) begin
    if (!reset_request_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // input synchronisers
  logic [1:0] flags_meta, flags;
  logic [1:0] mode_meta, mode_sync;
  logic force_meta, force_sync;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      flags_meta <= 2'b00;
      flags <= 2'b00;
      mode_meta <= 2'b00;
      mode_sync <= 2'b00;
      force_meta <= 1'b0;
      force_sync <= 1'b0;
    end else begin
      flags_meta <= {lo2, lo1};
      flags <= flags_meta;
      mode_meta <= force_mode;
      mode_sync <= mode_meta;
      force_meta <= force_en;
      force_sync <= force_meta;
    end
  end

  // detector request: lo1 alone high cannot happen and is read as two stages
  logic [1:0] raw_request;

  always_comb begin
    case (flags)
      2'b11:   raw_request = FOUR;
      2'b10:   raw_request = THREE;
      default: raw_request = TWO;
    endcase
  end

  // debounce: eight equal samples in a row, counted again after every step
  logic [1:0] last_request, held_request, config_now, target;
  logic [2:0] stable_count;
  logic stable, decided, step;
  logic [1:0] forced;

  assign stable = (stable_count == 3'd7);

  always_comb begin
    case (mode_sync)
      2'd1:    forced = THREE;
      2'd2:    forced = FOUR;
      default: forced = TWO;
    endcase
  end

  // a forced request never has more stages than the detector asks for
  logic [1:0] detector_request;

  assign detector_request = stable ? last_request : held_request;
  assign target = (force_sync && forced <= detector_request) ? forced : detector_request;
  assign step = stable && (target != config_now);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      last_request <= TWO;
      held_request <= TWO;
      stable_count <= 3'd0;
      decided <= 1'b0;
      config_now <= TWO;
    end else begin
      last_request <= raw_request;
      if (raw_request != last_request || step) stable_count <= 3'd0;
      else if (!stable) stable_count <= stable_count + 3'd1;
      if (stable) begin
        held_request <= last_request;
        decided <= 1'b1;
      end
      if (step) config_now <= (target > config_now) ? config_now + 2'd1 : config_now - 2'd1;
    end
  end

  // outputs from flops; the new source path turns on one clock before the old one turns off
  logic [2:0] wanted_path;

  assign wanted_path = decided ? path_of(config_now) : PATH_FOUR;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      split <= SPLIT_TWO;
      sel <= PATH_FOUR;
    end else begin
      split <= split_of(config_now);
      if ((sel & wanted_path) == 3'b000) sel <= sel | wanted_path;
      else sel <= wanted_path;
    end
  end

endmodule
