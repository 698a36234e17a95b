module betdll_ctrl #(
  parameter int SETTLE_UPDATES = 24
) (
  input  logic        clk_upd,
  input  logic        rst_n,
  input  logic [8:1]  q,
  input  logic        preset_valid,
  input  logic [1:0]  preset_band,
  input  logic [7:0]  preset_code,
  input  logic        clk_reg,
  input  logic [3:0]  reg_addr,
  input  logic        reg_write,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  output logic [7:0]  code,
  output logic [1:0]  band,
  output logic [5:0]  strobe_pos,
  output logic        locked,
  output logic [2:0]  k,
  output logic        carry,
  output logic        borrow,
  output logic [3:0]  state
);

  logic        upd_rst_n, reg_rst_n;

  logic        enable_reg, gear_hold_reg, restart_toggle;
  logic        config_request, config_ack, snapshot_request, snapshot_ack;
  logic [22:0] config_hold;
  logic [67:0] snapshot_hold;
  logic        enable, gear_hold, force_on;
  logic        restart_sync, restart_seen, restart;
  logic        config_sync, snapshot_sync;

  logic [1:0]  force_band;
  logic [7:0]  force_code;
  logic [2:0]  k_acq, k_lock, strobe_sel_target, strobe_fine_target;
  logic [5:0]  position, position_next, position_target;

  logic [1:0]  heartbeat;
  logic        lol_toggle, band_err_toggle, harmonic_toggle;

  logic        preset_seen, preset_entry;
  logic        late;
  logic        count, flush, start, stop;
  logic        lock_event, lock_declare;
  logic        step_up, step_down;
  logic [4:0]  up_count, down_count;
  logic        load;
  logic [1:0]  load_band;
  logic [7:0]  load_code;
  logic        balance_lol, rail_event, band_err_event, harmonic_event;
  logic [8:1]  taps;
  logic [10:0] balance;
  logic [15:0] carries, borrows;

  // reset release per domain
  betdll_sync upd_reset (.clk(clk_upd), .rst_n(rst_n), .d(1'b1), .q(upd_rst_n));
  betdll_sync reg_reset (.clk(clk_reg), .rst_n(rst_n), .d(1'b1), .q(reg_rst_n));

  betdll_regs registers (
    .clk(clk_reg), .rst_n(reg_rst_n),
    .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .enable(enable_reg), .gear_hold(gear_hold_reg),
    .restart_toggle(restart_toggle),
    .config_request(config_request), .config_hold(config_hold), .config_ack(config_ack),
    .snapshot_request(snapshot_request), .snapshot_ack(snapshot_ack), .snapshot_hold(snapshot_hold),
    .heartbeat(heartbeat[1]), .locked(locked),
    .lol_toggle(lol_toggle), .band_err_toggle(band_err_toggle), .harmonic_toggle(harmonic_toggle)
  );

  // crossings into clk_upd
  betdll_sync #(.WIDTH(5), .RESET(5'b10000)) from_registers (
    .clk(clk_upd), .rst_n(upd_rst_n),
    .d({enable_reg, gear_hold_reg, restart_toggle, config_request, snapshot_request}),
    .q({enable, gear_hold, restart_sync, config_sync, snapshot_sync})
  );

  assign restart = restart_sync != restart_seen;

  // shadow and snapshot, each moved as one word on one edge
  always_ff @(posedge clk_upd or negedge upd_rst_n) begin
    if (!upd_rst_n) begin
      restart_seen <= 1'b0;
      config_ack   <= 1'b0;
      {force_on, force_band, force_code, k_acq, k_lock, strobe_sel_target, strobe_fine_target}
                   <= {1'b0, 2'd0, 8'd255, 3'd2, 3'd5, 3'd2, 3'd0};
      snapshot_ack  <= 1'b0;
      snapshot_hold <= {11'd0, 16'd0, 16'd0, 8'd255, 2'd0, 8'd0, 4'd0, 3'd2};
    end else begin
      restart_seen <= restart_sync;
      if (config_sync != config_ack) begin
        {force_on, force_band, force_code, k_acq, k_lock, strobe_sel_target, strobe_fine_target} <= config_hold;
        config_ack <= config_sync;
      end
      if (snapshot_sync != snapshot_ack) begin
        snapshot_hold <= {balance, carries, borrows, code, band, taps, state, k};
        snapshot_ack  <= snapshot_sync;
      end
    end
  end

  // heartbeat and flag events towards clk_reg
  always_ff @(posedge clk_upd or negedge upd_rst_n) begin
    if (!upd_rst_n) begin
      heartbeat       <= '0;
      lol_toggle      <= 1'b0;
      band_err_toggle <= 1'b0;
      harmonic_toggle <= 1'b0;
    end else begin
      heartbeat <= heartbeat + 2'd1;
      if (balance_lol || rail_event)
        lol_toggle <= !lol_toggle;
      if (band_err_event)
        band_err_toggle <= !band_err_toggle;
      if (harmonic_event)
        harmonic_toggle <= !harmonic_toggle;
    end
  end

  // a preset is taken only on the first update with preset_valid high, so a tied-high preset_valid loads once
  assign preset_entry = preset_valid && !preset_seen;

  assign late = !q[8];

  always_ff @(posedge clk_upd or negedge upd_rst_n) begin
    if (!upd_rst_n) begin
      preset_seen <= 1'b0;
      taps        <= '0;
      carry       <= 1'b0;
      borrow      <= 1'b0;
    end else begin
      preset_seen <= preset_valid;
      taps        <= q;
      carry       <= step_up;
      borrow      <= step_down;
    end
  end

  // strobe position 8 sel + fine, one step per update towards the shadow
  // the retiming in the analog top samples strobe_pos at any time, so it leaves a register in Gray
  // code and changes in one bit at most
  always_comb begin
    position_target = {strobe_sel_target, strobe_fine_target};
    if (position < position_target)
      position_next = position + 6'd1;
    else if (position > position_target)
      position_next = position - 6'd1;
    else
      position_next = position;
  end

  always_ff @(posedge clk_upd or negedge upd_rst_n) begin
    if (!upd_rst_n) begin
      position   <= '0;
      strobe_pos <= '0;
    end else begin
      position   <= position_next;
      strobe_pos <= position_next ^ (position_next >> 1);
    end
  end

  betdll_seq #(.SETTLE_UPDATES(SETTLE_UPDATES)) sequencer (
    .clk(clk_upd), .rst_n(upd_rst_n),
    .enable(enable), .force_on(force_on), .restart(restart),
    .preset_entry(preset_entry), .preset_band(preset_band), .preset_code(preset_code),
    .force_band(force_band), .force_code(force_code),
    .q(q), .code(code), .locked(locked), .state(state),
    .load(load), .load_band(load_band), .load_code(load_code),
    .start(start), .stop(stop), .lock_event(lock_event), .lock_declare(lock_declare),
    .rail_event(rail_event), .band_err_event(band_err_event), .harmonic_event(harmonic_event)
  );

  betdll_kcounter kcounter (
    .clk(clk_upd), .rst_n(upd_rst_n),
    .count(count), .late(late), .k(k),
    .flush(flush), .clear(start),
    .carry(step_up), .borrow(step_down),
    .up_count(up_count), .down_count(down_count)
  );

  betdll_code code_register (
    .clk(clk_upd), .rst_n(upd_rst_n),
    .carry(step_up), .borrow(step_down),
    .load(load), .load_band(load_band), .load_code(load_code),
    .band(band), .code(code)
  );

  betdll_lock lock_detector (
    .clk(clk_upd), .rst_n(upd_rst_n),
    .start(start), .stop(stop), .late(late),
    .carry(step_up), .borrow(step_down),
    .k_acq(k_acq), .k_lock(k_lock), .gear_hold(gear_hold), .declare(lock_declare),
    .count(count), .flush(flush), .k(k),
    .locked(locked), .lock_event(lock_event), .lol_event(balance_lol)
  );

  betdll_monitor monitor (
    .clk(clk_upd), .rst_n(upd_rst_n),
    .early(q[8]), .carry(carry), .borrow(borrow),
    .balance(balance), .carries(carries), .borrows(borrows)
  );

endmodule
