`timescale 1ps/1fs
module betdll_behavioural #(
  parameter [1:0] PRESET_BAND = 2'd1,
  parameter [7:0] PRESET_CODE = 8'd128,
  parameter real FIXED_PS = 300.0,
  parameter real SKEW_PS = 0.0,
  parameter real POINT_AFTER_HIGH_PS = 0.0,
  parameter real POINT_AFTER_LOW_PS = 0.0,
  parameter integer SIGN = 1,
  parameter real DAC_SETTLE_PS = 1000.0,
  parameter real RESET_PS = 4000.0
) (
  input ref_in,
  output locked_out
);
  // delay table in fs, indexed by {band, code}
  reg [31:0] delay_fs [0:1023];
  initial $readmemh("delay_table.mem", delay_fs);

  // divide by four on falling edges
  // the controller's reset is edge-triggered, so it needs a falling edge
  reg rst_n = 1'b1;
  reg [1:0] johnson = 2'b00;
  initial begin
    #10 rst_n = 1'b0;
    #(RESET_PS) rst_n = 1'b1;
  end
  always @(negedge ref_in or negedge rst_n)
    if (!rst_n) johnson <= 2'b00;
    else johnson <= {~johnson[0], johnson[1]};
  wire en4 = johnson[1] & ~johnson[0];
  wire clk_upd = ~johnson[1];

  // register clock, 100 MHz
  reg clk_reg = 1'b0;
  always #5000 clk_reg = ~clk_reg;

  // controller, STATUS read for the whole run
  wire [7:0] code;
  wire [1:0] band;
  wire [2:0] k;
  wire [5:0] strobe_pos;
  wire [3:0] state;
  wire locked, carry, borrow;
  wire [31:0] reg_rdata;
  reg [8:1] q = 8'd0;
  assign locked_out = locked;

  betdll_ctrl ctrl (
    .clk_upd(clk_upd), .rst_n(rst_n), .q(q),
    .preset_valid(1'b1), .preset_band(PRESET_BAND), .preset_code(PRESET_CODE),
    .clk_reg(clk_reg), .reg_addr(4'd2), .reg_write(1'b0), .reg_wdata(32'd0), .reg_rdata(reg_rdata),
    .code(code), .band(band), .strobe_pos(strobe_pos),
    .locked(locked), .k(k), .carry(carry), .borrow(borrow), .state(state)
  );

  // dac retimed on the falling edge, then settles
  reg [9:0] index = {PRESET_BAND, PRESET_CODE};
  always @(negedge clk_upd) if (state != 4'd0) index <= #(DAC_SETTLE_PS) {band, code};
  real stage_ps;
  always @(index) stage_ps = delay_fs[index] / 8000.0;
  initial #1 stage_ps = delay_fs[{PRESET_BAND, PRESET_CODE}] / 8000.0;

  // line as transport delays
  reg [8:0] tap = 9'd0;
  always @(ref_in) tap[0] <= #(FIXED_PS) ref_in;
  genvar i;
  generate
    for (i = 1; i <= 8; i = i + 1) begin : stages
      always @(tap[i - 1]) tap[i] <= #(stage_ps) tap[i - 1];
    end
  endgenerate

  // samplers on the replica clock, each deciding at its own point after its last decision
  // the point is data minus clock at the pins, so a positive point lets a tap that rises after the clock read high
  generate
    for (i = 1; i <= 8; i = i + 1) begin : samplers
      always @(posedge ref_in)
        if (en4) begin : sample
          real wait_ps;
          wait_ps = FIXED_PS + SKEW_PS + (q[i] ? POINT_AFTER_HIGH_PS : POINT_AFTER_LOW_PS);
          #(wait_ps);
          q[i] = (SIGN > 0) ? tap[i] : ~tap[i];
        end
    end
  endgenerate

  // logs: time code band k locked lol carry borrow q8 state and the whole word q8 to q1
  integer updates, edges;
  initial begin
    updates = $fopen("updates.txt", "w");
    edges = $fopen("edges.txt", "w");
  end
  always @(posedge clk_upd) begin
    #1;
    $fdisplay(updates, "%.3f %0d %0d %0d %0d %0d %0d %0d %b %0d %b", $realtime, code, band, k, locked, reg_rdata[1],
      carry, borrow, q[8], state, q);
  end
  always @(posedge tap[0]) $fdisplay(edges, "0 %.3f", $realtime);
  always @(posedge tap[8]) $fdisplay(edges, "8 %.3f", $realtime);
endmodule
