module betdll_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic        reg_write,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,

  output logic        enable,
  output logic        gear_hold,
  output logic        restart_toggle,
  output logic        config_request,
  output logic [22:0] config_hold,
  input  logic        config_ack,
  output logic        snapshot_request,
  input  logic        snapshot_ack,
  input  logic [67:0] snapshot_hold,
  input  logic        heartbeat,
  input  logic        locked,
  input  logic        lol_toggle,
  input  logic        band_err_toggle,
  input  logic        harmonic_toggle
);

  localparam logic [3:0] CTRL    = 4'd0;
  localparam logic [3:0] FORCE   = 4'd1;
  localparam logic [3:0] STATUS  = 4'd2;
  localparam logic [3:0] CODE    = 4'd3;
  localparam logic [3:0] BALANCE = 4'd4;
  localparam logic [3:0] CARRIES = 4'd5;
  localparam logic [3:0] BORROWS = 4'd6;
  localparam logic [3:0] LIMITS  = 4'd7;
  localparam logic [3:0] TAPS    = 4'd8;

  logic [2:0]  k_acq, k_lock, strobe_sel, strobe_fine;
  logic [7:0]  force_code;
  logic [1:0]  force_band;
  logic [15:0] dither_limit;
  logic [7:0]  lor_limit;
  logic        lol, band_err, harmonic, dither_excess, lor;

  logic [10:0] balance;
  logic [15:0] carries, borrows;
  logic [7:0]  code, taps;
  logic [1:0]  band;
  logic [3:0]  state;
  logic [2:0]  k;

  logic        config_ack_sync, snapshot_ack_sync, heartbeat_sync, locked_sync;
  logic        lol_sync, band_err_sync, harmonic_sync;
  logic        heartbeat_seen, lol_seen, band_err_seen, harmonic_seen;
  logic [7:0]  silent;
  logic [8:0]  silent_next;
  logic        lost;

  logic        write_ctrl, write_status, restart_write, reference_back, restart_now;
  logic [22:0] config_now;
  logic        force_on;

  betdll_sync #(.WIDTH(7)) from_loop (
    .clk(clk), .rst_n(rst_n),
    .d({config_ack, snapshot_ack, heartbeat, locked, lol_toggle, band_err_toggle, harmonic_toggle}),
    .q({config_ack_sync, snapshot_ack_sync, heartbeat_sync, locked_sync, lol_sync, band_err_sync, harmonic_sync})
  );

  assign write_ctrl    = reg_write && reg_addr == CTRL;
  assign write_status  = reg_write && reg_addr == STATUS;
  assign restart_write = write_ctrl && reg_wdata[1];

  // loss of reference
  assign silent_next    = {1'b0, silent} + 9'd1;
  assign reference_back = heartbeat_sync != heartbeat_seen && lost;
  assign restart_now    = restart_write || reference_back;

  // writable fields
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable       <= 1'b1;
      gear_hold    <= 1'b0;
      k_acq        <= 3'd2;
      k_lock       <= 3'd5;
      force_on     <= 1'b0;
      strobe_sel   <= 3'd2;
      strobe_fine  <= 3'd0;
      force_code   <= 8'd255;
      force_band   <= 2'd0;
      dither_limit <= 16'd1024;
      lor_limit    <= 8'd32;
    end else if (reg_write) begin
      case (reg_addr)
        CTRL: begin
          enable      <= reg_wdata[0];
          gear_hold   <= reg_wdata[2];
          k_acq       <= reg_wdata[6:4];
          k_lock      <= reg_wdata[10:8];
          force_on    <= reg_wdata[12];
          strobe_sel  <= reg_wdata[18:16];
          strobe_fine <= reg_wdata[22:20];
        end
        FORCE: begin
          force_code <= reg_wdata[7:0];
          force_band <= reg_wdata[9:8];
        end
        LIMITS: begin
          dither_limit <= reg_wdata[15:0];
          // the watched bit toggles every 2.7 register clocks at 300 MHz, so a limit of 1 to 7 is clamped to 8
          lor_limit    <= (reg_wdata[23:16] != 8'd0 && reg_wdata[23:16] < 8'd8) ? 8'd8 : reg_wdata[23:16];
        end
        default: ;
      endcase
    end
  end

  // shadow handshake towards clk_upd
  // force travels in the shadow word with its band and code, so that the first forced update
  // loads the FORCE value written just before it, never the stale shadow
  assign config_now = {force_on, force_band, force_code, k_acq, k_lock, strobe_sel, strobe_fine};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      config_request <= 1'b0;
      config_hold    <= {1'b0, 2'd0, 8'd255, 3'd2, 3'd5, 3'd2, 3'd0};
    end else if (config_ack_sync == config_request && config_now != config_hold) begin
      config_hold    <= config_now;
      config_request <= !config_request;
    end
  end

  // snapshot handshake from clk_upd
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      snapshot_request <= 1'b0;
      balance          <= '0;
      carries          <= '0;
      borrows          <= '0;
      code             <= 8'd255;
      band             <= 2'd0;
      taps             <= '0;
      state            <= '0;
      k                <= 3'd2;
    end else if (snapshot_ack_sync == snapshot_request) begin
      {balance, carries, borrows, code, band, taps, state, k} <= snapshot_hold;
      snapshot_request <= !snapshot_request;
    end
  end

  // watchdog and restart
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      heartbeat_seen <= 1'b0;
      silent         <= '0;
      lost           <= 1'b0;
      restart_toggle <= 1'b0;
    end else begin
      heartbeat_seen <= heartbeat_sync;
      if (heartbeat_sync != heartbeat_seen)
        silent <= '0;
      else if (!silent_next[8])
        silent <= silent_next[7:0];

      if (reference_back)
        lost <= 1'b0;
      else if (heartbeat_sync == heartbeat_seen && lor_limit != 0 && silent_next >= {1'b0, lor_limit})
        lost <= 1'b1;

      if (restart_now)
        restart_toggle <= !restart_toggle;
    end
  end

  // sticky flags
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lol_seen      <= 1'b0;
      band_err_seen <= 1'b0;
      harmonic_seen <= 1'b0;
      lol           <= 1'b0;
      band_err      <= 1'b0;
      harmonic      <= 1'b0;
      dither_excess <= 1'b0;
      lor           <= 1'b0;
    end else begin
      lol_seen      <= lol_sync;
      band_err_seen <= band_err_sync;
      harmonic_seen <= harmonic_sync;

      if (lol_sync != lol_seen)
        lol <= 1'b1;
      else if (write_status && reg_wdata[1])
        lol <= 1'b0;

      if (band_err_sync != band_err_seen)
        band_err <= 1'b1;
      else if (restart_now || (write_status && reg_wdata[2]))
        band_err <= 1'b0;

      if (harmonic_sync != harmonic_seen)
        harmonic <= 1'b1;
      else if (restart_now || (write_status && reg_wdata[3]))
        harmonic <= 1'b0;

      if (carries > dither_limit || borrows > dither_limit)
        dither_excess <= 1'b1;
      else if (write_status && reg_wdata[4])
        dither_excess <= 1'b0;

      if (heartbeat_sync == heartbeat_seen && !lost && lor_limit != 0 && silent_next >= {1'b0, lor_limit})
        lor <= 1'b1;
      else if (write_status && reg_wdata[5])
        lor <= 1'b0;
    end
  end

  // locked reads 0 while the reference is lost, because the stopped clk_upd side still holds it high
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        CTRL:    reg_rdata <= {9'd0, strobe_fine, 1'b0, strobe_sel, 3'd0, force_on, 1'b0, k_lock,
                               1'b0, k_acq, 1'b0, gear_hold, 1'b0, enable};
        FORCE:   reg_rdata <= {22'd0, force_band, force_code};
        STATUS:  reg_rdata <= {17'd0, k, state, 2'd0, lor, dither_excess, harmonic, band_err, lol, locked_sync && !lost};
        CODE:    reg_rdata <= {22'd0, band, code};
        BALANCE: reg_rdata <= {21'd0, balance};
        CARRIES: reg_rdata <= {16'd0, carries};
        BORROWS: reg_rdata <= {16'd0, borrows};
        LIMITS:  reg_rdata <= {8'd0, lor_limit, dither_limit};
        TAPS:    reg_rdata <= {24'd0, taps};
        default: reg_rdata <= '0;
      endcase
    end
  end

endmodule
