module betdll_ctrl (
  input  logic       clk_upd,
  input  logic       rst_n,
  input  logic [8:1] q,
  input  logic       preset_valid,
  input  logic [1:0] preset_band,
  input  logic [7:0] preset_code,
  input  logic [2:0] k_acq,
  input  logic [2:0] k_lock,
  input  logic       gear_hold,
  input  logic [2:0] strobe_sel_in,
  input  logic [2:0] strobe_fine_in,
  output logic [7:0] code,
  output logic [1:0] band,
  output logic [2:0] strobe_sel,
  output logic [2:0] strobe_fine,
  output logic       locked,
  output logic       lol,
  output logic [2:0] k,
  output logic       carry,
  output logic       borrow,
  output logic [8:1] taps
);

  logic       preset_seen;
  logic       preset_entry;
  logic       late;
  logic       count, flush;
  logic       step_up, step_down;
  logic [4:0] up_count, down_count;

  // a preset is taken only on the first update with preset_valid high, so a tied-high preset_valid loads once
  assign preset_entry = preset_valid && !preset_seen;

  assign late = !q[8];

  always_ff @(posedge clk_upd or negedge rst_n) begin
    if (!rst_n) begin
      preset_seen <= 1'b0;
      taps        <= '0;
      strobe_sel  <= '0;
      strobe_fine <= '0;
      carry       <= 1'b0;
      borrow      <= 1'b0;
    end else begin
      preset_seen <= preset_valid;
      taps        <= q;
      strobe_sel  <= strobe_sel_in;
      strobe_fine <= strobe_fine_in;
      carry       <= step_up;
      borrow      <= step_down;
    end
  end

  betdll_kcounter kcounter (
    .clk(clk_upd), .rst_n(rst_n),
    .count(count), .late(late), .k(k),
    .flush(flush), .clear(preset_entry),
    .carry(step_up), .borrow(step_down),
    .up_count(up_count), .down_count(down_count)
  );

  betdll_code code_register (
    .clk(clk_upd), .rst_n(rst_n),
    .carry(step_up), .borrow(step_down),
    .load(preset_entry), .load_band(preset_band), .load_code(preset_code),
    .band(band), .code(code)
  );

  betdll_lock lock_detector (
    .clk(clk_upd), .rst_n(rst_n),
    .start(preset_entry), .late(late),
    .carry(step_up), .borrow(step_down),
    .k_acq(k_acq), .k_lock(k_lock), .gear_hold(gear_hold),
    .count(count), .flush(flush), .k(k),
    .locked(locked), .lol(lol)
  );

endmodule
