`timescale 1ns/1ps
module tb_seq;

  // behavioural line: band maxima in ns and a span of 1.55 over the code
  localparam real SPAN = 1.0 - 1.0 / 1.55;

  real         period = 2.5;
  real         scale = 1.0;
  logic        running = 1'b1;
  logic        override = 1'b0;
  logic [15:0] match_mask;
  integer      sample_index;
  integer      q5_every = 0;
  integer      update_index = 0;

  logic        clk_upd = 1'b0;
  logic        clk_reg = 1'b0;
  logic        rst_n = 1'b0;
  logic [8:1]  q = '0;
  logic        preset_valid = 1'b0;
  logic [1:0]  preset_band = 2'd0;
  logic [7:0]  preset_code = 8'd0;
  logic [3:0]  reg_addr = '0;
  logic        reg_write = 1'b0;
  logic [31:0] reg_wdata = '0;

  logic [31:0] reg_rdata;
  logic [7:0]  code;
  logic [1:0]  band;
  logic [2:0]  k;
  logic [5:0]  strobe_pos;
  logic        locked, carry, borrow;
  logic [3:0]  state;

  logic [7:0]  code_seen;
  logic [1:0]  band_seen;
  logic [7:0]  states_seen;
  integer      lol_events, rail_events, harmonic_events, band_err_events;

  integer errors = 0;
  integer n, count, limit;
  logic   ok, held;
  real    ratio;
  logic [31:0] value;

  betdll_ctrl dut (
    .clk_upd(clk_upd), .rst_n(rst_n), .q(q),
    .preset_valid(preset_valid), .preset_band(preset_band), .preset_code(preset_code),
    .clk_reg(clk_reg), .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .code(code), .band(band), .strobe_pos(strobe_pos),
    .locked(locked), .k(k), .carry(carry), .borrow(borrow), .state(state)
  );

  // update clock at a quarter of the reference, stopped while running is low
  always begin
    if (running) begin
      #(2.0 * period) clk_upd = 1'b1;
      #(2.0 * period) clk_upd = 1'b0;
    end else begin
      #1;
    end
  end

  initial forever #5 clk_reg = ~clk_reg;

  initial begin
    #20000000;
    $fatal(1, "FAIL tb_seq: timeout");
  end

  function automatic real delay_ns(input logic [1:0] band_value, input logic [7:0] code_value);
    real longest;
    case (band_value)
      2'd0: longest = 2.0;
      2'd1: longest = 2.7;
      2'd2: longest = 3.65;
      default: longest = 4.9;
    endcase
    delay_ns = longest * (1.0 - SPAN * code_value / 255.0) * scale;
  endfunction

  function automatic logic [8:1] taps_at(input real d_over_t);
    real phase;
    for (int i = 1; i <= 8; i++) begin
      phase = i * d_over_t / 8.0;
      phase = phase - $floor(phase);
      taps_at[i] = phase > 0.5 && phase < 1.0;
    end
  endfunction

  function automatic real error_ratio();
    error_ratio = delay_ns(band, code) / period - 1.0;
  endfunction

  // the code of update n acts on the sample of update n + 2
  always @(posedge clk_upd) begin
    code_seen <= code;
    band_seen <= band;
    if (dut.balance_lol || dut.rail_event)
      lol_events = lol_events + 1;
    if (dut.rail_event)
      rail_events = rail_events + 1;
    if (dut.harmonic_event)
      harmonic_events = harmonic_events + 1;
    if (dut.band_err_event)
      band_err_events = band_err_events + 1;
  end

  // in override the samples come from match_mask, a word at 1.2T for a one and at 0.9T for a zero,
  // and with q5_every set q5 reads low in one update of that many
  always @(negedge clk_upd) begin
    if (override) begin
      q = taps_at(match_mask[sample_index % 16] ? 1.2 : 0.9);
      sample_index = sample_index + 1;
    end else begin
      q = taps_at(delay_ns(band_seen, code_seen) / period);
    end
    if (q5_every != 0 && update_index % q5_every == 0)
      q[5] = 1'b0;
    update_index = update_index + 1;
  end

  always @(posedge clk_upd) begin
    #0.1;
    states_seen[state] = 1'b1;
  end

  task automatic check(input logic condition, input string name);
    if (condition) begin
      $display("PASS %s", name);
    end else begin
      $display("FAIL %s (state %0d band %0d code %0d k %0d locked %b D/T %0.4f)",
               name, state, band, code, k, locked, delay_ns(band, code) / period);
      errors = errors + 1;
    end
  endtask

  task automatic write_reg(input logic [3:0] address, input logic [31:0] data);
    @(negedge clk_reg);
    while (!dut.reg_rst_n)
      @(negedge clk_reg);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_reg);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [31:0] data);
    @(negedge clk_reg);
    reg_addr = address;
    @(posedge clk_reg);
    #0.1;
    data = reg_rdata;
  endtask

  task automatic clear_events();
    lol_events = 0;
    rail_events = 0;
    harmonic_events = 0;
    band_err_events = 0;
    states_seen = '0;
  endtask

  task automatic restart(input real new_period);
    @(negedge clk_upd);
    rst_n = 1'b0;
    preset_valid = 1'b0;
    period = new_period;
    scale = 1.0;
    @(negedge clk_upd);
    clear_events();
    rst_n = 1'b1;
  endtask

  task automatic preset(input logic [1:0] band_value, input logic [7:0] code_value);
    @(negedge clk_upd);
    preset_band = band_value;
    preset_code = code_value;
    preset_valid = 1'b1;
    repeat (4)
      @(negedge clk_upd);
    preset_valid = 1'b0;
  endtask

  // updates until the state is reached, or -1 after the limit
  task automatic wait_state(input logic [3:0] target, input integer max_updates, output integer updates);
    updates = 0;
    while (state != target && updates < max_updates) begin
      @(posedge clk_upd);
      #0.1;
      updates = updates + 1;
    end
    if (state != target)
      updates = -1;
  endtask

  // updates from the start of a false-lock block in acquisition to state 7, and D/T when it starts
  task automatic block_to_harmonic(input integer max_updates, output integer updates, output real ratio_at_start);
    updates = -1;
    ratio_at_start = 0.0;
    for (int i = 0; i < max_updates && state != 4'd7; i++) begin
      @(posedge clk_upd);
      #0.1;
      if (updates >= 0)
        updates = updates + 1;
      else if (dut.sequencer.trial) begin
        updates = 0;
        ratio_at_start = delay_ns(band, code) / period;
      end
    end
    if (state != 4'd7)
      updates = -1;
  endtask

  task automatic hold_lock(input integer updates, output logic held);
    held = 1'b1;
    repeat (updates) begin
      @(posedge clk_upd);
      #0.1;
      held = held && locked && state == 4'd4;
    end
  endtask

  initial begin
    clear_events();

    // reset and band search at 400 MHz
    restart(2.5);
    @(posedge clk_upd);
    #0.1;
    ok = 1'b1;
    count = 0;
    while (state == 4'd0 && count < 40) begin
      ok = ok && code == 8'd255 && band == 2'd0;
      @(posedge clk_upd);
      #0.1;
      count = count + 1;
    end
    check(ok && count == 17 && state == 4'd1 && band == 2'd0 && code == 8'd16,
          "reset holds band 0 and code 255, then band 0 is tried at code 16");
    wait_state(4'd2, 100, count);
    check(count == 24, "band 0 settles for 24 updates");
    wait_state(4'd1, 100, count);
    check(count == 16 && band == 2'd1 && code == 8'd16, "400 MHz: band 0 is rejected after 16 samples");
    wait_state(4'd3, 100, count);
    check(count == 40 && band == 2'd1 && code == 8'd16 && k == 3'd2,
          "400 MHz: band 1 is accepted and the loop closes at code 16 and k = 2");
    wait_state(4'd4, 2000, count);
    check(count > 0 && k == 3'd5, "400 MHz: lock is declared and k becomes 5");
    hold_lock(1000, ok);
    check(ok && error_ratio() < 0.005 && error_ratio() > -0.005 && lol_events == 0 && harmonic_events == 0,
          "400 MHz: lock holds for 1000 updates within 0.5% of T");

    // acceptance needs 12 matches in 16 samples
    restart(2.5);
    wait_state(4'd2, 100, count);
    match_mask = 16'b1101_1011_0111_1011;
    sample_index = 0;
    override = 1'b1;
    wait_state(4'd3, 16, count);
    override = 1'b0;
    check(count == 16 && band == 2'd0 && code == 8'd16, "12 matching samples of 16 accept band 0");
    restart(2.5);
    wait_state(4'd2, 100, count);
    match_mask = 16'b1101_1011_0111_1010;
    sample_index = 0;
    override = 1'b1;
    wait_state(4'd1, 16, count);
    override = 1'b0;
    check(count == 16 && band == 2'd1 && code == 8'd16, "11 matching samples of 16 reject band 0");

    // the other ends of the range
    restart(1.876);
    wait_state(4'd4, 3000, count);
    check(count > 0 && band == 2'd0 && error_ratio() < 0.005 && error_ratio() > -0.005 && !states_seen[5],
          "533 MHz: band 0 is accepted and locks");
    restart(3.333);
    wait_state(4'd4, 3000, count);
    check(count > 0 && band == 2'd2 && error_ratio() < 0.005 && error_ratio() > -0.005,
          "300 MHz: band 2 is accepted and locks");

    // band 3 at code 0 as the last try
    restart(4.85);
    wait_state(4'd3, 3000, count);
    check(count > 0 && band == 2'd3 && code == 8'd0 && dut.sequencer.last_try,
          "band 3 is accepted at code 0 after every band fails at code 16");
    wait_state(4'd4, 3000, count);
    check(count > 0 && band == 2'd3 && band_err_events == 0, "band 3 from code 0 locks");

    // no band
    restart(5.0);
    wait_state(4'd6, 3000, count);
    check(count > 0 && band == 2'd0 && code == 8'd255 && band_err_events == 1 && !states_seen[3],
          "200 MHz: band_err is raised and the code returns to 255");
    ok = 1'b1;
    repeat (300) begin
      @(posedge clk_upd);
      #0.1;
      ok = ok && state == 4'd6 && code == 8'd255 && band == 2'd0;
    end
    check(ok, "band_err holds the code at 255 until restart");
    read_reg(4'd2, value);
    check(value[2] && value[11:8] == 4'd6, "STATUS reads band_err and state 6");
    write_reg(4'd0, 32'h0020_0523);
    wait_state(4'd1, 100, count);
    read_reg(4'd2, value);
    check(count > 0 && !value[2], "restart clears band_err and searches again");

    // a band at 3.2T must not be accepted
    restart(1.15);
    wait_state(4'd6, 3000, count);
    check(count > 0 && !states_seen[3] && !states_seen[4],
          "band 2 at D = 3.2T is not accepted and the search ends in band_err");

    // drift after lock with a band accepted at code 16
    restart(2.69);
    wait_state(4'd4, 4000, count);
    check(count > 0 && band == 2'd2, "just below D(1, 0) band 1 fails at code 16 and band 2 locks");
    ok = 1'b1;
    for (n = 1; n <= 20; n = n + 1) begin
      scale = 1.0 - 0.0005 * n;
      hold_lock(250, held);
      ok = ok && held;
    end
    check(ok && lol_events == 0 && error_ratio() < 0.005 && error_ratio() > -0.005,
          "a 1% faster line keeps lock in band 2");

    // rail rule in acquisition
    restart(3.333);
    preset(2'd1, 8'd10);
    wait_state(4'd3, 10, count);
    ok = count >= 0;
    limit = 0;
    count = 0;
    while (state == 4'd3 && limit < 1000) begin
      @(posedge clk_upd);
      #0.1;
      limit = limit + 1;
      if (code == 8'd0)
        count = count + 1;
    end
    check(ok && state == 4'd1 && rail_events == 1 && lol_events == 1 && count == 64 && band == 2'd0 && code == 8'd16,
          "64 updates at code 0 with early votes set lol and restart band search");
    wait_state(4'd4, 3000, count);
    check(count > 0 && band == 2'd2, "band search after the rail rule locks in band 2");
    restart(1.5);
    preset(2'd1, 8'd250);
    wait_state(4'd1, 1000, count);
    check(count > 0 && rail_events == 1 && !states_seen[4], "64 updates at code 255 with late votes restart band search");
    wait_state(4'd4, 3000, count);
    check(count > 0 && band == 2'd0, "band search after the rail rule at 255 locks in band 0");

    // release near a harmonic
    restart(1.876);
    preset(2'd3, 8'd169);
    block_to_harmonic(1000, count, ratio);
    check(ratio > 1.9 && !states_seen[4], "a preset near 2T reaches carry and borrow at 2T and declares no lock");
    check(count == 16 && harmonic_events == 1, "the false-lock block at 2T raises harmonic after 16 samples");
    repeat (8)
      @(posedge clk_reg);
    read_reg(4'd2, value);
    check(value[3], "STATUS reads harmonic");
    wait_state(4'd4, 3000, count);
    check(count > 0 && band == 2'd0 && error_ratio() < 0.005 && error_ratio() > -0.005 && harmonic_events == 1,
          "band search after harmonic locks at D = T in band 0");
    restart(1.5);
    preset(2'd3, 8'd59);
    block_to_harmonic(1000, count, ratio);
    check(ratio > 2.9 && !states_seen[4], "a preset near 3T reaches carry and borrow at 3T and declares no lock");
    check(count == 16 && harmonic_events == 1, "the false-lock block at 3T raises harmonic after 16 samples");
    wait_state(4'd4, 3000, count);
    check(count > 0 && band == 2'd0 && error_ratio() < 0.005 && error_ratio() > -0.005,
          "band search after harmonic at 3T locks in band 0");

    // a marginal q5 fails every trial
    restart(2.5);
    q5_every = 16;
    wait_state(4'd6, 3000, count);
    q5_every = 0;
    check(count > 0 && harmonic_events == 3 && band_err_events == 1 && !states_seen[4] && code == 8'd255,
          "400 MHz with q5 low once in 16 updates: failed trials raise harmonic three times, then band_err");

    // reference lost at 420 MHz and back at 300 MHz
    restart(2.381);
    wait_state(4'd4, 3000, count);
    check(count > 0 && band == 2'd1, "420 MHz locks in band 1");
    running = 1'b0;
    #1000;
    read_reg(4'd2, value);
    check(value[5] && !value[0], "a stopped reference sets lor and STATUS.locked reads 0");
    period = 3.333;
    clear_events();
    running = 1'b1;
    wait_state(4'd0, 100, count);
    ok = count >= 0;
    wait_state(4'd4, 3000, count);
    check(ok && count > 0 && band == 2'd2 && error_ratio() < 0.005 && error_ratio() > -0.005,
          "the reference back at 300 MHz restarts from reset and locks in band 2");

    // force and release
    write_reg(4'd1, {22'd0, 2'd2, 8'd77});
    write_reg(4'd0, 32'h0020_1521);
    wait_state(4'd5, 20, count);
    ok = count > 0 && band == 2'd2 && code == 8'd77;
    repeat (100) begin
      @(posedge clk_upd);
      #0.1;
      ok = ok && state == 4'd5 && band == 2'd2 && code == 8'd77 && !locked;
    end
    check(ok, "force holds band 2 and code 77 with the loop open");
    write_reg(4'd0, 32'h0020_0521);
    wait_state(4'd3, 20, count);
    check(count > 0 && band == 2'd2 && code == 8'd77 && k == 3'd2, "releasing force starts acquisition at the forced code");
    wait_state(4'd4, 3000, count);
    check(count > 0 && band == 2'd2, "acquisition after force locks");

    if (errors != 0)
      $fatal(1, "FAIL tb_seq: %0d checks failed", errors);
    $display("PASS tb_seq");
    $finish;
  end

endmodule
