`timescale 1ns / 1ps

// reference model of the controller, written from its behaviour rather than its registers
module controller_model (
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

  function automatic logic [3:0] split_for(int stages);
    case (stages)
      3: return 4'b1010;
      4: return 4'b0100;
      default: return 4'b1101;
    endcase
  endfunction

  function automatic logic [2:0] path_for(int stages);
    case (stages)
      3: return 3'b010;
      4: return 3'b100;
      default: return 3'b001;
    endcase
  endfunction

  // detector flags as a number of stages; lo1 alone cannot happen and asks for two
  function automatic int stages_asked(logic [1:0] flags);
    if (flags == 2'b11) return 4;
    if (flags == 2'b10) return 3;
    return 2;
  endfunction

  function automatic int stages_forced(logic [1:0] mode);
    if (mode == 2'd1) return 3;
    if (mode == 2'd2) return 4;
    return 2;
  endfunction

  // state
  int edges_out_of_reset;
  logic [1:0] flags_seen[2];
  logic force_seen[2];
  logic [1:0] mode_seen[2];
  int asked_before;
  int run_length;
  int agreed;
  int stages;
  logic decided;

  task automatic clear();
    edges_out_of_reset = 0;
    flags_seen = '{2'b00, 2'b00};
    force_seen = '{1'b0, 1'b0};
    mode_seen = '{2'd0, 2'd0};
    asked_before = 2;
    run_length = 0;
    agreed = 2;
    stages = 2;
    decided = 1'b0;
    split = split_for(2);
    sel = path_for(4);
  endtask

  initial clear();

  // reset acts at once and is released on the third clock edge after it ends
  always @(negedge rst_n or negedge run) clear();

  always @(posedge clk) begin
    if (!(rst_n && run)) clear();
    else if (edges_out_of_reset < 2) edges_out_of_reset++;
    else begin
      int asked, granted, target, next_stages;
      logic [2:0] wanted;
      logic settled;

      // a request counts once eight equal samples have been seen since the last change or step
      asked = stages_asked(flags_seen[1]);
      settled = (run_length >= 7);
      granted = settled ? asked_before : agreed;
      target = (force_seen[1] && stages_forced(mode_seen[1]) <= granted) ? stages_forced(mode_seen[1]) : granted;

      next_stages = stages;
      if (settled && target != stages) next_stages = (target > stages) ? stages + 1 : stages - 1;

      // outputs follow the configuration one clock later
      split = split_for(stages);
      // a new source path turns on one clock before the old one turns off
      wanted = decided ? path_for(stages) : path_for(4);
      if ((sel & wanted) == 3'b000) sel = sel | wanted;
      else sel = wanted;

      if (settled) begin
        agreed = asked_before;
        decided = 1'b1;
      end
      if (asked != asked_before || next_stages != stages) run_length = 0;
      else if (!settled) run_length++;
      asked_before = asked;
      stages = next_stages;

      flags_seen[1] = flags_seen[0];
      flags_seen[0] = {lo2, lo1};
      force_seen[1] = force_seen[0];
      force_seen[0] = force_en;
      mode_seen[1] = mode_seen[0];
      mode_seen[0] = force_mode;
    end
  end

endmodule
