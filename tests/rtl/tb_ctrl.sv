`timescale 1ns/1ps
module tb_ctrl;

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
  logic        lol = 1'b0;

  // taps of a line at D = T, which pass the false-lock check
  localparam logic [8:1] LOCK_WORD = 8'b0111_0000;

  // a word that band search accepts and the false-lock check misses (q6 low)
  localparam logic [8:1] FALSE_WORD = 8'b0001_0000;

  // votes of a block, bit i for sample i (1 is early)
  localparam logic [15:0] ALTERNATE = 16'hAAAA;
  localparam logic [15:0] ALL_EARLY = 16'hFFFF;

  // misses of a block, bit i for sample i
  localparam logic [15:0] CLEAN = 16'h0000;
  localparam logic [15:0] ONE_MISS = 16'h0100;

  integer errors = 0;
  integer n, carries, borrows, lock_update, updates;
  integer harmonic_events = 0, rail_events = 0, band_err_events = 0;
  logic   ok, unlocked;
  logic [7:0] code_before;
  logic [4:0] up_before, down_before;

  betdll_ctrl dut (
    .clk_upd(clk_upd), .rst_n(rst_n), .q(q),
    .preset_valid(preset_valid), .preset_band(preset_band), .preset_code(preset_code),
    .clk_reg(clk_reg), .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .code(code), .band(band), .strobe_pos(strobe_pos),
    .locked(locked), .k(k), .carry(carry), .borrow(borrow), .state(state)
  );

  always #5 clk_upd = ~clk_upd;

  initial begin
    #2.3;
    forever #5 clk_reg = ~clk_reg;
  end

  // loss of lock as the STATUS flag would see it, without the crossing delay
  always @(posedge clk_upd) begin
    if (dut.balance_lol || dut.rail_event)
      lol <= 1'b1;
    harmonic_events <= harmonic_events + dut.harmonic_event;
    rail_events     <= rail_events + dut.rail_event;
    band_err_events <= band_err_events + dut.band_err_event;
  end

  initial begin
    #2000000;
    $fatal(1, "FAIL tb_ctrl: timeout");
  end

  task automatic check(input logic condition, input string name);
    if (condition) begin
      $display("PASS %s", name);
    end else begin
      $display("FAIL %s (code %0d band %0d k %0d locked %b lol %b state %0d up %0d down %0d)",
               name, code, band, k, locked, lol, state, dut.up_count, dut.down_count);
      errors = errors + 1;
    end
  endtask

  // q[8] = 1 is an early vote, and outputs are read just after the edge that registers it
  task automatic vote(input logic early);
    @(negedge clk_upd);
    q[8] = early;
    @(posedge clk_upd);
    #1;
  endtask

  // writes wait for the register domain to leave reset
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

  function automatic logic [31:0] ctrl_word(input logic hold, input logic [2:0] acq, input logic [2:0] lock);
    ctrl_word = {9'd0, 3'd0, 1'b0, 3'd2, 3'd0, 1'b0, 1'b0, lock, 1'b0, acq, 1'b0, hold, 1'b0, 1'b1};
  endfunction

  // the write crosses while the votes go on
  task automatic gear_write(input logic hold, input logic early, output integer updates);
    fork
      write_reg(4'd0, ctrl_word(hold, 3'd2, 3'd5));
    join_none
    updates = 0;
    while (dut.gear_hold != hold && updates < 16) begin
      vote(early);
      updates = updates + 1;
    end
  endtask

  task automatic setup(input logic hold, input logic [2:0] acq);
    write_reg(4'd0, ctrl_word(hold, acq, 3'd5));
    while (dut.gear_hold != hold || dut.k_acq != acq)
      @(posedge clk_upd);
    #1;
  endtask

  task automatic restart();
    @(negedge clk_upd);
    rst_n = 1'b0;
    preset_valid = 1'b0;
    q = LOCK_WORD;
    lol = 1'b0;
    harmonic_events = 0;
    rail_events = 0;
    band_err_events = 0;
    @(negedge clk_upd);
    rst_n = 1'b1;
  endtask

  task automatic preset(input logic [1:0] band_value, input logic [7:0] code_value);
    @(negedge clk_upd);
    preset_valid = 1'b0;
    @(negedge clk_upd);
    preset_band = band_value;
    preset_code = code_value;
    preset_valid = 1'b1;
    @(posedge clk_upd);
    #1;
  endtask

  // alternating votes from empty counters at k = 2 give a carry and a borrow on the eighth update,
  // and the clean block that follows declares lock on the 24th
  task automatic acquire(output integer updates);
    updates = 0;
    while (!locked && updates < 64) begin
      vote(updates % 2 == 1);
      updates = updates + 1;
    end
  endtask

  // a block of 16 samples, where sample i votes early[i] and misses the false-lock word if misses[i] is set
  task automatic sample_block(input logic [15:0] misses, input logic [15:0] early, output logic unlocked);
    unlocked = 1'b1;
    for (int i = 0; i < 16; i++) begin
      @(negedge clk_upd);
      q = misses[i] ? {early[i], 7'd0} : {early[i], LOCK_WORD[7:1]};
      @(posedge clk_upd);
      #1;
      unlocked = unlocked && !locked && k == 3'd2;
    end
    q = LOCK_WORD;
  endtask

  // alternating votes until the sequencer starts a trial block with the next sample
  task automatic to_trial(output integer updates);
    updates = 0;
    while (!dut.sequencer.trial && updates < 64) begin
      vote(updates % 2 == 1);
      updates = updates + 1;
    end
  endtask

  // a lock word whose q5 reads low in one update of every 16, so that every block holds one miss,
  // until band_err, a number of harmonic events or a limit of updates
  task automatic marginal_point(input integer harmonics, input integer limit, output integer updates);
    updates = 0;
    while (state != 4'd6 && harmonic_events < harmonics && updates < limit) begin
      @(negedge clk_upd);
      q = {state == 4'd3 && updates % 2 == 1, LOCK_WORD[7:1]};
      q[5] = updates % 16 != 0;
      @(posedge clk_upd);
      #1;
      unlocked = unlocked && !locked;
      updates = updates + 1;
    end
    q = LOCK_WORD;
  endtask

  // a false point: band search accepts, the votes alternate in the loop and every sample misses,
  // until band_err, a number of harmonic events or a limit of updates
  task automatic false_point(input integer harmonics, input integer limit, output integer updates);
    updates = 0;
    while (state != 4'd6 && harmonic_events < harmonics && updates < limit) begin
      @(negedge clk_upd);
      q = {state == 4'd3 && updates % 2 == 1, FALSE_WORD[7:1]};
      @(posedge clk_upd);
      #1;
      updates = updates + 1;
    end
  endtask

  initial begin
    restart();

    // reset state and hold with enable low
    #1;
    check(code == 8'd255 && band == 2'd0 && k == 3'd2 && !locked && state == 4'd0
          && !carry && !borrow && strobe_pos == 6'd0,
          "reset leaves band 0 and code 255");
    fork
      write_reg(4'd0, ctrl_word(1'b0, 3'd2, 3'd5) & ~32'd1);
    join_none
    ok = 1'b1;
    for (n = 0; n < 40; n = n + 1) begin
      vote(n >= 20);
      ok = ok && code == 8'd255 && band == 2'd0 && !carry && !borrow && !locked && state == 4'd0;
    end
    check(ok, "with enable low the code holds at 255");

    // taps register
    @(negedge clk_upd);
    q = 8'b1010_0110;
    #1;
    ok = dut.taps != 8'b1010_0110;
    @(posedge clk_upd);
    #1;
    check(ok && dut.taps == 8'b1010_0110, "taps are registered on clk_upd");

    // preset entry
    restart();
    preset(2'd1, 8'd128);
    check(band == 2'd1 && code == 8'd128 && k == 3'd2 && !locked,
          "preset loads band 1 and code 128 at k = 2");
    repeat (3) vote(1'b0);
    check(code == 8'd128 && dut.up_count == 5'd3, "three late votes leave the code");
    @(negedge clk_upd);
    q[8] = 1'b0;
    @(posedge clk_upd);
    #1;
    check(dut.taps[8] == 1'b0 && carry && code == 8'd129,
          "the fourth late vote raises the code at the edge that registers it");
    vote(1'b0);
    check(!carry && code == 8'd129, "carry lasts one update");
    preset_band = 2'd3;
    preset_code = 8'd7;
    repeat (4) vote(1'b1);
    check(band == 2'd1 && code == 8'd128 && borrow, "a preset held high loads once");

    // dither at k = 2
    restart();
    setup(1'b1, 3'd2);
    preset(2'd2, 8'd100);
    carries = 0;
    borrows = 0;
    ok = 1'b1;
    for (n = 0; n < 64; n = n + 1) begin
      vote(n % 2 == 1);
      carries = carries + carry;
      borrows = borrows + borrow;
      ok = ok && (code == 8'd100 || code == 8'd101) && k == 3'd2;
    end
    check(carries == 8 && borrows == 8, "alternating votes give carries and borrows at the same rate");
    check(ok, "alternating votes dither the code by one");
    check(locked && k == 3'd2, "gear_hold keeps k at 2 after lock");

    // gear_hold released and asserted again
    gear_write(1'b0, 1'b1, n);
    up_before = dut.up_count;
    down_before = dut.down_count;
    vote(1'b1);
    check(k == 3'd5 && locked, "releasing gear_hold moves k to 5");
    check(dut.up_count == up_before && dut.down_count == (down_before == 5'd3 ? 5'd0 : down_before + 5'd1),
          "releasing gear_hold keeps the counts");
    vote(1'b0);
    vote(1'b1);
    gear_write(1'b1, 1'b0, n);
    vote(1'b0);
    check(k == 3'd2 && !locked, "asserting gear_hold in lock drops k to 2");
    ok = 1'b1;
    for (n = 0; n < 40; n = n + 1) begin
      vote(n % 2 == 0);
      ok = ok && k == 3'd2;
    end
    check(ok && locked, "gear_hold holds k = 2 through a new lock");

    // code limits
    restart();
    setup(1'b1, 3'd2);
    preset(2'd0, 8'd254);
    carries = 0;
    repeat (12) begin
      vote(1'b0);
      carries = carries + carry;
    end
    check(code == 8'd255 && carries == 3, "carries at 255 leave the code at 255");
    preset(2'd0, 8'd1);
    borrows = 0;
    repeat (12) begin
      vote(1'b1);
      borrows = borrows + borrow;
    end
    check(code == 8'd0 && borrows == 3, "borrows at 0 leave the code at 0");

    // lock at the default gears, after a clean block
    restart();
    preset(2'd1, 8'd128);
    ok = 1'b1;
    for (n = 0; n < 23; n = n + 1) begin
      vote(n % 2 == 1);
      ok = ok && !locked && k == 3'd2 && state == 4'd3;
    end
    check(ok, "carry and borrow on the eighth update do not declare lock before the false-lock block ends");
    vote(1'b1);
    check(locked && k == 3'd5 && state == 4'd4 && !lol,
          "a clean false-lock block after carry and borrow within 32 updates declares lock and moves k to 5");

    // the 32 update age limit, at k_acq = 5
    restart();
    setup(1'b0, 3'd5);
    preset(2'd1, 8'd128);
    ok = 1'b1;
    repeat (32) vote(1'b0);
    ok = ok && carry;
    repeat (32) vote(1'b1);
    ok = ok && borrow && !locked;
    repeat (32) vote(1'b0);
    ok = ok && carry && !locked;
    repeat (16) vote(1'b0);
    check(ok && !locked, "carry and borrow 32 updates apart do not declare lock");
    restart();
    setup(1'b0, 3'd5);
    preset(2'd1, 8'd128);
    vote(1'b1);
    repeat (32) vote(1'b0);
    ok = carry && !locked;
    repeat (31) vote(1'b1);
    ok = ok && borrow && !locked;
    repeat (15) vote(1'b1);
    ok = ok && !locked;
    vote(1'b1);
    check(ok && locked && k == 3'd5, "carry and borrow 31 updates apart start the block that declares lock");

    // balance window
    restart();
    preset(2'd1, 8'd128);
    acquire(lock_update);
    ok = 1'b1;
    for (n = 0; n < 256; n = n + 1) begin
      vote(n % 8 < 5);
      ok = ok && locked && !lol && k == 3'd5;
    end
    check(ok, "a balance of +64 over 256 votes keeps lock");
    for (n = 0; n < 255; n = n + 1) begin
      vote(n % 8 < 5);
      ok = ok && locked && !lol;
    end
    vote(1'b1);
    check(ok && lol && !locked && k == 3'd2, "a balance of +66 over 256 votes sets lol and k = 2");
    up_before = dut.up_count;
    down_before = dut.down_count;
    code_before = code;
    vote(1'b0);
    check(carry == (up_before >= 5'd4) && borrow == (down_before >= 5'd4)
          && code == code_before + carry - borrow && dut.up_count == 5'd0 && dut.down_count == 5'd0,
          "the update after lol flushes both counters");
    acquire(lock_update);
    check(lock_update == 24 && locked && lol, "lock returns after lol and lol stays set");
    ok = 1'b1;
    for (n = 0; n < 255; n = n + 1) begin
      vote(n % 8 >= 5);
      ok = ok && locked;
    end
    vote(1'b0);
    check(ok && !locked && lol && k == 3'd2, "a balance of -66 over 256 votes drops lock");

    // drop with stored counts
    restart();
    preset(2'd1, 8'd128);
    acquire(lock_update);
    repeat (29 - dut.up_count) vote(1'b0);
    repeat (17 - dut.down_count) vote(1'b1);
    check(locked && k == 3'd5 && dut.up_count == 5'd29 && dut.down_count == 5'd17,
          "lock at k = 5 with the up counter at 29 and the down counter at 17");
    gear_write(1'b1, 1'b1, n);
    vote(1'b1);
    check(!locked && k == 3'd2 && dut.up_count == 5'd29 && dut.down_count == 5'd18 + n,
          "forced drop to k = 2 with the up counter at 29 and the down counter above 17");
    fork
      write_reg(4'd0, ctrl_word(1'b0, 3'd2, 3'd5));
    join_none
    code_before = code;
    vote(1'b0);
    check(carry && borrow && code == code_before, "stored overflows cancel in the drop update");
    check(dut.up_count == 5'd0 && dut.down_count == 5'd0, "both counters are cleared in the drop update");
    check(!locked, "no lock in the drop update");
    ok = 1'b1;
    for (n = 0; n < 7; n = n + 1) begin
      vote(n % 2 == 1);
      ok = ok && !locked && k == 3'd2;
    end
    check(ok, "no lock in the seven updates after the drop");
    for (n = 7; n < 23; n = n + 1) begin
      vote(n % 2 == 1);
      ok = ok && !locked && k == 3'd2;
    end
    vote(1'b1);
    check(ok && locked && k == 3'd5,
          "lock returns after the drop with the clean block that the eighth alternating vote starts");

    // false-lock check needs 8 misses in a block of 16 samples
    restart();
    preset(2'd1, 8'd128);
    acquire(lock_update);
    ok = locked;
    for (n = 0; n < 16; n = n + 1) begin
      @(negedge clk_upd);
      q = n % 2 == 1 && n < 14 ? {n % 2 == 0, 7'd0} : {n % 2 == 0, LOCK_WORD[7:1]};
      @(posedge clk_upd);
      #1;
    end
    check(ok && locked && state == 4'd4, "7 false-lock misses in 16 samples keep lock");
    for (n = 0; n < 16; n = n + 1) begin
      @(negedge clk_upd);
      q = n % 2 == 1 ? {n % 2 == 0, 7'd0} : {n % 2 == 0, LOCK_WORD[7:1]};
      @(posedge clk_upd);
      #1;
      ok = ok && (n == 15 || state == 4'd4);
    end
    check(ok && !locked && state == 4'd7 && band == 2'd0 && code == 8'd16,
          "8 false-lock misses in 16 samples raise harmonic and restart band search");
    q = LOCK_WORD;

    // false-lock trials in acquisition
    restart();
    preset(2'd1, 8'd128);
    repeat (4) begin
      vote(1'b0);
      vote(1'b1);
    end
    sample_block(16'b0101_0101_0101_0101, ALTERNATE, unlocked);
    check(unlocked && harmonic_events == 1 && state == 4'd7 && band == 2'd0 && code == 8'd16,
          "8 misses in the trial after carry and borrow raise harmonic and restart band search without a lock");
    restart();
    preset(2'd1, 8'd128);
    repeat (4) begin
      vote(1'b0);
      vote(1'b1);
    end
    sample_block(16'b0001_0101_0101_0101, ALTERNATE, unlocked);
    check(unlocked && harmonic_events == 0 && state == 4'd3 && dut.sequencer.failed_trials == 2'd1,
          "one failed trial of 7 misses declares nothing and raises no harmonic");
    ok = 1'b1;
    for (n = 0; n < 16; n = n + 1) begin
      vote(n % 2 == 1);
      ok = ok && !locked;
    end
    vote(1'b1);
    check(ok && locked && k == 3'd5 && harmonic_events == 0,
          "a clean trial after a failed trial declares lock");
    restart();
    preset(2'd1, 8'd128);
    repeat (4) begin
      vote(1'b0);
      vote(1'b1);
    end
    sample_block(16'b1000_0000_0000_0000, ALTERNATE, unlocked);
    check(unlocked && harmonic_events == 0 && state == 4'd3,
          "a failed trial with one miss in its last sample raises no harmonic");
    to_trial(n);
    ok = n == 1;
    sample_block(16'b0000_0000_0000_0001, ALTERNATE, unlocked);
    check(ok && unlocked && harmonic_events == 1 && state == 4'd7 && band == 2'd0 && code == 8'd16,
          "a second failed trial in a row with one miss raises harmonic and restarts band search");
    restart();
    preset(2'd1, 8'd128);
    for (n = 0; n < 14; n = n + 1)
      vote(n % 2 == 1);
    preset(2'd1, 8'd128);
    ok = 1'b1;
    for (n = 0; n < 23; n = n + 1) begin
      vote(n % 2 == 1);
      ok = ok && !locked;
    end
    vote(1'b1);
    check(ok && locked, "a preset clears the block in progress and lock comes 24 updates after it");

    // what clears the count of failed trials
    restart();
    preset(2'd1, 8'd128);
    to_trial(n);
    sample_block(ONE_MISS, ALTERNATE, unlocked);
    to_trial(n);
    sample_block(CLEAN, ALTERNATE, unlocked);
    ok = locked && harmonic_events == 0;
    repeat (256) vote(1'b1);
    ok = ok && !locked && lol && k == 3'd2;
    to_trial(n);
    sample_block(ONE_MISS, ALTERNATE, unlocked);
    check(ok && unlocked && harmonic_events == 0 && state == 4'd3,
          "after a clean trial, a lock and lol, one failed trial raises no harmonic");
    to_trial(n);
    sample_block(ONE_MISS, ALTERNATE, unlocked);
    check(unlocked && harmonic_events == 1 && state == 4'd7,
          "and the next failed trial in a row raises harmonic");
    restart();
    preset(2'd1, 8'd128);
    to_trial(n);
    sample_block(ONE_MISS, ALTERNATE, unlocked);
    preset(2'd1, 8'd128);
    to_trial(n);
    ok = n == 8;
    sample_block(ONE_MISS, ALTERNATE, unlocked);
    check(ok && unlocked && harmonic_events == 0 && state == 4'd3,
          "a preset between two failed trials clears their count");

    // failed trials with updates between them that start no block, at k_acq = 5
    restart();
    setup(1'b0, 3'd5);
    preset(2'd1, 8'd128);
    vote(1'b1);
    repeat (32) vote(1'b0);
    repeat (31) vote(1'b1);
    ok = dut.sequencer.trial;
    sample_block(ONE_MISS, ALL_EARLY, unlocked);
    ok = ok && !locked && harmonic_events == 0 && dut.sequencer.failed_trials == 2'd1;
    repeat (20) begin
      vote(1'b0);
      ok = ok && !dut.sequencer.trial;
    end
    repeat (16) begin
      vote(1'b1);
      ok = ok && !dut.sequencer.trial;
    end
    repeat (11) begin
      vote(1'b0);
      ok = ok && !dut.sequencer.trial;
    end
    vote(1'b0);
    ok = ok && dut.sequencer.trial && state == 4'd3;
    sample_block(ONE_MISS, ALTERNATE, unlocked);
    check(ok && !locked && harmonic_events == 1 && state == 4'd7,
          "two failed trials 48 updates apart with no block between them raise harmonic");

    // one miss in every block ends in band_err
    restart();
    preset(2'd1, 8'd128);
    unlocked = 1'b1;
    marginal_point(8, 3000, updates);
    ok = state == 4'd6 && band == 2'd0 && code == 8'd255 && harmonic_events == 3 && band_err_events == 1;
    check(ok && unlocked, "failed trials with one miss each end in band_err on the third harmonic restart");

    // harmonic and rail restarts without a held lock
    restart();
    preset(2'd1, 8'd128);
    false_point(8, 2000, updates);
    ok = state == 4'd6 && band == 2'd0 && code == 8'd255 && harmonic_events == 3 && band_err_events == 1;
    repeat (100) begin
      vote(1'b0);
      ok = ok && state == 4'd6 && code == 8'd255 && !locked;
    end
    check(ok, "the third harmonic restart without a held lock raises band_err and holds code 255");
    restart();
    setup(1'b0, 3'd2);
    preset(2'd0, 8'd0);
    repeat (64) vote(1'b1);
    ok = rail_events == 1 && state == 4'd1;
    false_point(8, 2000, updates);
    check(ok && state == 4'd6 && rail_events == 1 && harmonic_events == 2 && band_err_events == 1,
          "a rail restart counts towards band_err");
    write_reg(4'd0, ctrl_word(1'b0, 3'd2, 3'd5) | 32'd2);
    while (state != 4'd0)
      vote(1'b0);
    harmonic_events = 0;
    band_err_events = 0;
    false_point(8, 3000, updates);
    check(state == 4'd6 && harmonic_events == 3 && band_err_events == 1, "CTRL.restart clears the restart count");
    restart();
    preset(2'd1, 8'd128);
    false_point(2, 2000, updates);
    ok = harmonic_events == 2 && state == 4'd7;
    q = LOCK_WORD;
    n = 0;
    while (state != 4'd3 && n < 200) begin
      vote(1'b0);
      n = n + 1;
    end
    acquire(lock_update);
    ok = ok && locked;
    false_point(8, 2000, updates);
    check(ok && state == 4'd6 && harmonic_events == 5 && band_err_events == 1,
          "a declared lock clears the restart count");

    // the rail rule counts consecutive outward votes only
    restart();
    setup(1'b1, 3'd2);
    preset(2'd0, 8'd0);
    ok = 1'b1;
    repeat (3) begin
      repeat (63) vote(1'b1);
      vote(1'b0);
      ok = ok && state == 4'd3 && code == 8'd0;
    end
    check(ok && !lol, "63 early votes at code 0 and a late one do not restart band search");
    for (n = 0; n < 64; n = n + 1) begin
      vote(1'b1);
      ok = ok && (n == 63 || state == 4'd3);
    end
    check(ok && lol && state == 4'd1 && code == 8'd16, "64 early votes in a row at code 0 set lol and restart band search");

    if (errors != 0)
      $fatal(1, "FAIL tb_ctrl: %0d checks failed", errors);
    $display("PASS tb_ctrl");
    $finish;
  end

endmodule
