`timescale 1ps/1fs
module betdll_cosim #(
  parameter [1:0] PRESET_BAND = 2'd1,
  parameter [7:0] PRESET_CODE = 8'd128,
  parameter [2:0] STROBE_SEL = 3'd2,
  parameter [2:0] STROBE_FINE = 3'd0
) (
  input  clk_upd,
  input  rst_n,
  input  q8, q7, q6, q5, q4, q3, q2, q1,
  output code7, code6, code5, code4, code3, code2, code1, code0,
  output band1, band0,
  output pos5, pos4, pos3, pos2, pos1, pos0
);
  wire [7:0] code;
  wire [1:0] band;
  wire [2:0] k;
  wire [5:0] strobe_pos;
  localparam [5:0] PRESET_POSITION = {STROBE_SEL, STROBE_FINE};
  wire [3:0] state;
  wire locked, carry, borrow;
  wire [31:0] reg_rdata;

  // register clock, 100 MHz
  reg clk_reg = 1'b0;
  always #5000 clk_reg = ~clk_reg;

  // register writes at start-up: strobe select, then STATUS is read for the rest of the run
  reg [3:0] reg_addr = 4'd0;
  reg reg_write = 1'b0;
  reg [31:0] reg_wdata = 32'd0;
  initial begin
    // the register block leaves reset two register clocks after rst_n
    @(posedge rst_n);
    repeat (3) @(negedge clk_reg);
    reg_addr = 4'd0;
    reg_wdata = 32'd1 | (32'd2 << 4) | (32'd5 << 8) | ({29'd0, STROBE_SEL} << 16) | ({29'd0, STROBE_FINE} << 20);
    reg_write = 1'b1;
    @(negedge clk_reg);
    reg_write = 1'b0;
    reg_addr = 4'd2;
  end

  betdll_ctrl ctrl (
    .clk_upd(clk_upd), .rst_n(rst_n),
    .q({q8, q7, q6, q5, q4, q3, q2, q1}),
    .preset_valid(1'b1), .preset_band(PRESET_BAND), .preset_code(PRESET_CODE),
    .clk_reg(clk_reg), .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .code(code), .band(band), .strobe_pos(strobe_pos),
    .locked(locked), .k(k), .carry(carry), .borrow(borrow), .state(state)
  );

  // the run starts from the preset: until the controller has taken it the DAC and line see it
  logic started;
  always @(posedge clk_upd or negedge rst_n)
    if (!rst_n) started <= 1'b0;
    else if (state != 4'd0) started <= 1'b1;
  initial started = 1'b0;

  // the strobe select starts where the run wants it, so the interpolator does not walk there first
  assign {code7, code6, code5, code4, code3, code2, code1, code0} = started ? code : PRESET_CODE;
  assign {band1, band0} = started ? band : PRESET_BAND;
  assign {pos5, pos4, pos3, pos2, pos1, pos0} = started ? strobe_pos : PRESET_POSITION ^ (PRESET_POSITION >> 1);

  // update log: time code band k locked lol carry borrow q8 state and the whole word q8 to q1
  integer log_file;
  initial log_file = $fopen("updates.txt", "w");
  always @(posedge clk_upd) begin
    #1;
    $fdisplay(log_file, "%.3f %0d %0d %0d %0d %0d %0d %0d %b %0d %b", $realtime, code, band, k, locked,
      reg_addr == 4'd2 ? reg_rdata[1] : 1'b0, carry, borrow, q8, state, {q8, q7, q6, q5, q4, q3, q2, q1});
    $fflush(log_file);
  end
endmodule
