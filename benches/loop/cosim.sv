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
  output sel2, sel1, sel0,
  output fine2, fine1, fine0
);
  wire [7:0] code;
  wire [1:0] band;
  wire [2:0] strobe_sel, strobe_fine, k;
  wire locked, lol, carry, borrow;
  wire [8:1] taps;

  betdll_ctrl ctrl (
    .clk_upd(clk_upd), .rst_n(rst_n),
    .q({q8, q7, q6, q5, q4, q3, q2, q1}),
    .preset_valid(1'b1), .preset_band(PRESET_BAND), .preset_code(PRESET_CODE),
    .k_acq(3'd2), .k_lock(3'd5), .gear_hold(1'b0),
    .strobe_sel_in(STROBE_SEL), .strobe_fine_in(STROBE_FINE),
    .code(code), .band(band), .strobe_sel(strobe_sel), .strobe_fine(strobe_fine),
    .locked(locked), .lol(lol), .k(k), .carry(carry), .borrow(borrow), .taps(taps)
  );

  // the run starts from the preset: until the first update after reset the DAC and line see it
  logic started;
  always @(posedge clk_upd or negedge rst_n)
    if (!rst_n) started <= 1'b0;
    else started <= 1'b1;
  initial started = 1'b0;

  assign {code7, code6, code5, code4, code3, code2, code1, code0} = started ? code : PRESET_CODE;
  assign {band1, band0} = started ? band : PRESET_BAND;
  assign {sel2, sel1, sel0} = strobe_sel;
  assign {fine2, fine1, fine0} = strobe_fine;

  // update log for the bench: one line per clk_upd edge after the registers settle
  integer log_file;
  initial log_file = $fopen("updates.txt", "w");
  always @(posedge clk_upd) begin
    #1;
    $fdisplay(log_file, "%.3f %0d %0d %0d %0d %0d %0d %0d %b %0d %0d", $realtime, code, band, k, locked, lol, carry, borrow, q8,
      ctrl.up_count, ctrl.down_count);
    $fflush(log_file);
  end
endmodule
