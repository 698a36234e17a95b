`timescale 1ns/1ps
module tb_regs;

  localparam logic [8:1] LOCK_WORD = 8'b0111_0000;
  localparam logic [31:0] CTRL_RESET = 32'h0002_0521;

  real         upd_period = 9.37;
  logic        running = 1'b1;

  logic        clk_upd = 1'b0;
  logic        clk_reg = 1'b0;
  logic        rst_n = 1'b0;
  logic [8:1]  q = LOCK_WORD;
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

  integer errors = 0;
  integer n, count, moves, transfers, seed;
  logic   ok, toggle;
  logic [31:0] value;
  logic [9:0]  word_a, word_b, word_now, word_last;
  logic [5:0]  position_last, position_peak;
  logic [7:0]  code_before;
  logic [4:0]  up_before, down_before;
  logic [3:0]  address;
  logic [31:0] expected [16];

  // votes come from a pattern: 0 alternates, otherwise early in the first pattern_early of every 8
  integer pattern_early = 0;
  integer vote_index = 0;

  betdll_ctrl dut (
    .clk_upd(clk_upd), .rst_n(rst_n), .q(q),
    .preset_valid(preset_valid), .preset_band(preset_band), .preset_code(preset_code),
    .clk_reg(clk_reg), .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .code(code), .band(band), .strobe_pos(strobe_pos),
    .locked(locked), .k(k), .carry(carry), .borrow(borrow), .state(state)
  );

  always begin
    if (running) begin
      #(upd_period / 2.0) clk_upd = 1'b1;
      #(upd_period / 2.0) clk_upd = 1'b0;
    end else begin
      #1;
    end
  end

  initial forever #5 clk_reg = ~clk_reg;

  function automatic logic [5:0] gray_to_binary(input logic [5:0] gray);
    logic [5:0] binary;
    binary[5] = gray[5];
    for (int bit_index = 4; bit_index >= 0; bit_index--)
      binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
    return binary;
  endfunction

  // one update at a time: one Gray bit at most, a step of one towards the target
  task automatic strobe_walk(input integer count, input logic [5:0] target, output integer steps, output logic good);
    logic [5:0] gray_last, binary, changed;
    position_last = gray_to_binary(strobe_pos);
    gray_last = strobe_pos;
    position_peak = position_last;
    steps = 0;
    good = 1'b1;
    for (int update = 0; update < count; update++) begin
      updates(1);
      binary = gray_to_binary(strobe_pos);
      if (strobe_pos != gray_last) begin
        steps = steps + 1;
        changed = strobe_pos ^ gray_last;
        good = good && (changed & (changed - 6'd1)) == 6'd0;
        good = good && (target > position_last ? binary == position_last + 6'd1 : binary == position_last - 6'd1);
      end
      if (binary > position_peak)
        position_peak = binary;
      gray_last = strobe_pos;
      position_last = binary;
    end
  endtask

  initial begin
    #10000000;
    $fatal(1, "FAIL tb_regs: timeout");
  end

  always @(negedge clk_upd) begin
    if (pattern_early == 0)
      q[8] = vote_index % 2;
    else
      q[8] = vote_index % 8 < pattern_early;
    vote_index = vote_index + 1;
  end

  task automatic check(input logic condition, input string name);
    if (condition) begin
      $display("PASS %s", name);
    end else begin
      $display("FAIL %s (state %0d band %0d code %0d k %0d locked %b)", name, state, band, code, k, locked);
      errors = errors + 1;
    end
  endtask

  task automatic write_reg(input logic [3:0] address_value, input logic [31:0] data);
    @(negedge clk_reg);
    while (!dut.reg_rst_n)
      @(negedge clk_reg);
    reg_addr = address_value;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_reg);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address_value, output logic [31:0] data);
    @(negedge clk_reg);
    reg_addr = address_value;
    @(posedge clk_reg);
    #0.1;
    data = reg_rdata;
  endtask

  task automatic reg_clocks(input integer cycles);
    repeat (cycles)
      @(posedge clk_reg);
  endtask

  task automatic updates(input integer cycles);
    repeat (cycles)
      @(posedge clk_upd);
    #0.1;
  endtask

  task automatic restart();
    @(negedge clk_upd);
    rst_n = 1'b0;
    preset_valid = 1'b0;
    pattern_early = 0;
    @(negedge clk_upd);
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

  task automatic wait_lock(output logic reached);
    count = 0;
    while (!locked && count < 200) begin
      updates(1);
      count = count + 1;
    end
    reached = locked;
  endtask

  initial begin
    seed = 7;

    // reset values
    restart();
    reg_clocks(4);
    for (n = 0; n < 16; n = n + 1)
      expected[n] = 32'd0;
    expected[0] = CTRL_RESET;
    expected[1] = 32'h0000_00ff;
    expected[2] = 32'h0000_2000;
    expected[3] = 32'h0000_00ff;
    expected[7] = 32'h0020_0400;
    expected[8] = {24'd0, LOCK_WORD & 8'h7f};
    ok = 1'b1;
    for (n = 2; n < 18; n = n + 1) begin
      address = n[3:0];
      read_reg(address, value);
      if (address == 4'd8)
        value[7] = 1'b0;
      if (value !== expected[address]) begin
        $display("INFO address %0d reads %h after reset, expected %h", address, value, expected[address]);
        ok = 1'b0;
      end
    end
    check(ok, "every register reads its reset value");

    // fields and unlisted bits
    write_reg(4'd0, 32'hffff_ffff);
    read_reg(4'd0, value);
    check(value == 32'h0077_1775, "CTRL holds its fields, and restart and unlisted bits read 0");
    write_reg(4'd0, CTRL_RESET);
    write_reg(4'd1, 32'hffff_ffff);
    read_reg(4'd1, value);
    check(value == 32'h0000_03ff, "FORCE holds code and band only");
    write_reg(4'd7, 32'hffff_ffff);
    read_reg(4'd7, value);
    check(value == 32'h00ff_ffff, "LIMITS holds the dither and lor limits only");
    write_reg(4'd7, 32'h0003_0400);
    read_reg(4'd7, value);
    check(value[23:16] == 8'd8, "a lor limit of 3 is clamped to 8");
    write_reg(4'd7, 32'h0009_0400);
    read_reg(4'd7, value);
    check(value[23:16] == 8'd9, "a lor limit of 9 stands");
    write_reg(4'd7, 32'h0000_0400);
    read_reg(4'd7, value);
    check(value[23:16] == 8'd0, "a lor limit of 0 stands, and turns the watchdog off");
    write_reg(4'd7, 32'h0020_0400);
    write_reg(4'd1, 32'h0000_00ff);
    write_reg(4'd3, 32'h0000_0155);
    write_reg(4'd5, 32'h0000_1234);
    read_reg(4'd3, value);
    check(value[9:0] != 10'h155, "CODE ignores writes");
    read_reg(4'd5, value);
    check(value == 32'd0, "CARRIES ignores writes");

    // strobe position steps towards the shadow, one Gray bit an update
    restart();
    strobe_walk(24, 16, moves, ok);
    check(ok && moves == 16 && position_last == 6'd16, "after reset the strobe position steps from 0 to (2, 0)");
    fork
      write_reg(4'd0, (CTRL_RESET & ~32'h0077_0000) | 32'h0056_0000);
    join_none
    strobe_walk(48, 53, moves, ok);
    check(ok && moves == 37 && position_last == 6'd53,
          "(2, 0) to (6, 5) moves one step per update, in 37 updates");
    fork
      write_reg(4'd0, (CTRL_RESET & ~32'h0077_0000) | 32'h0001_0000);
    join_none
    strobe_walk(56, 8, moves, ok);
    check(ok && moves == 45 && position_last == 6'd8,
          "(6, 5) to (1, 0) moves one step per update, in 45 updates");
    fork
      write_reg(4'd0, (CTRL_RESET & ~32'h0077_0000) | 32'h0072_0000);
    join_none
    strobe_walk(24, 23, moves, ok);
    fork
      write_reg(4'd0, (CTRL_RESET & ~32'h0077_0000) | 32'h0003_0000);
    join_none
    strobe_walk(8, 24, moves, ok);
    check(ok && moves == 1 && position_last == 6'd24 && position_peak == 6'd24,
          "(2, 7) to (3, 0) is one step and never passes (3, 7)");

    // k_acq and k_lock through the shadow
    restart();
    write_reg(4'd0, (CTRL_RESET & ~32'h0000_0770) | 32'h0000_0430);
    updates(8);
    preset(2'd1, 8'd100);
    ok = k == 3'd3;
    wait_lock(toggle);
    check(ok && toggle && k == 3'd4, "k_acq = 3 and k_lock = 4 written before a preset are used");

    // monitor with gear_hold: alternating votes at k = 2
    restart();
    write_reg(4'd0, CTRL_RESET | 32'h4);
    updates(8);
    preset(2'd1, 8'd100);
    wait_lock(toggle);
    updates(2 * 16384);
    read_reg(4'd5, value);
    ok = value == 32'd2048;
    read_reg(4'd6, value);
    check(toggle && ok && value == 32'd2048 && k == 3'd2, "alternating votes at k = 2 give 2048 carries and 2048 borrows a window");
    read_reg(4'd4, value);
    check(value == 32'd0, "alternating votes give a balance of 0");
    read_reg(4'd2, value);
    check(value[4] && value[0] && value[11:8] == 4'd4 && value[14:12] == 3'd2,
          "dither_excess is set at k = 2 with the default limit");

    // the same at k = 5
    write_reg(4'd0, CTRL_RESET);
    updates(2 * 16384);
    read_reg(4'd5, value);
    ok = value == 32'd256;
    read_reg(4'd6, value);
    ok = ok && value == 32'd256;
    write_reg(4'd2, 32'h10);
    reg_clocks(40);
    read_reg(4'd2, value);
    check(ok && !value[4] && value[0] && value[14:12] == 3'd5,
          "alternating votes at k = 5 give 256 of each and leave dither_excess clear");
    write_reg(4'd7, 32'h0020_00ff);
    reg_clocks(400);
    read_reg(4'd2, value);
    check(value[4], "a dither limit of 255 flags 256 carries");
    write_reg(4'd7, 32'h0020_0400);

    // balance over 1024 votes
    restart();
    pattern_early = 5;
    updates(2048 + 8);
    read_reg(4'd4, value);
    check(value == 32'd256, "five early votes in eight read a balance of +256");
    pattern_early = 3;
    updates(2048 + 8);
    read_reg(4'd4, value);
    check(value == 32'h0000_0700, "three early votes in eight read a balance of -256");
    pattern_early = 8;
    updates(2048 + 8);
    read_reg(4'd4, value);
    check(value == 32'h0000_03ff, "a window of early votes reads +1023");
    read_reg(4'd8, value);
    check(value == {24'd0, 1'b1, LOCK_WORD[7:1]}, "TAPS reads the last word");

    // loss of lock and write-one-to-clear
    restart();
    preset(2'd1, 8'd100);
    wait_lock(toggle);
    pattern_early = 8;
    updates(300);
    reg_clocks(8);
    read_reg(4'd2, value);
    check(toggle && value[1], "a balance beyond +64 sets lol");
    write_reg(4'd2, 32'h3d);
    read_reg(4'd2, value);
    ok = value[1];
    write_reg(4'd2, 32'h2);
    read_reg(4'd2, value);
    check(ok && !value[1], "lol clears on a write of 1 to its own bit only");

    // FORCE written while locked without force
    restart();
    preset(2'd1, 8'd100);
    wait_lock(toggle);
    updates(64);
    code_before = code;
    ok = 1'b1;
    for (n = 0; n < 50; n = n + 1) begin
      #($urandom(seed) % 10000 / 1000.0);
      write_reg(4'd1, {22'd0, n[1:0], n[7:0] * 8'd37});
      updates(3);
      ok = ok && locked && band == 2'd1 && code >= code_before - 8'd1 && code <= code_before + 8'd1;
    end
    check(toggle && ok, "FORCE writes in lock leave the loop alone");

    // FORCE written at random phase while forced
    word_a = {2'd1, 8'h0f};
    word_b = {2'd2, 8'hf0};
    write_reg(4'd1, {22'd0, word_a});
    write_reg(4'd0, CTRL_RESET | 32'h1000);
    updates(10);
    ok = {band, code} == word_a;
    transfers = 0;
    word_last = word_a;
    fork
      begin
        for (n = 0; n < 200; n = n + 1) begin
          #($urandom(seed) % 10000 / 1000.0);
          write_reg(4'd1, {22'd0, n % 2 == 0 ? word_b : word_a});
          reg_clocks(4 + $urandom(seed) % 12);
        end
      end
      begin
        for (count = 0; count < 4000; count = count + 1) begin
          @(posedge clk_upd);
          #0.1;
          word_now = {band, code};
          if (word_now != word_a && word_now != word_b)
            ok = 1'b0;
          if (word_now != word_last)
            transfers = transfers + 1;
          word_last = word_now;
        end
      end
    join
    $display("INFO %0d of 200 FORCE writes seen on band and code", transfers);
    check(ok && transfers > 100 && state == 4'd5, "band and code change as one word under FORCE writes at random phase");

    // gear_hold written at random phase while locked
    ok = 1'b1;
    transfers = 0;
    for (n = 0; n < 20; n = n + 1) begin
      restart();
      preset(2'd1, 8'd100);
      wait_lock(toggle);
      ok = ok && toggle;
      updates(20 + $urandom(seed) % 40);
      #($urandom(seed) % 10000 / 1000.0);
      fork
        write_reg(4'd0, CTRL_RESET | 32'h4);
      join_none
      count = 0;
      while (k != 3'd2 && count < 20) begin
        updates(1);
        count = count + 1;
      end
      ok = ok && k == 3'd2;
      up_before = dut.up_count;
      down_before = dut.down_count;
      code_before = code;
      updates(1);
      if (carry && borrow)
        transfers = transfers + 1;
      ok = ok && carry == (up_before >= 5'd4) && borrow == (down_before >= 5'd4)
              && code == code_before + carry - borrow && dut.up_count == 5'd0 && dut.down_count == 5'd0
              && !locked;
    end
    $display("INFO %0d of 20 drops flushed a carry and a borrow together", transfers);
    check(ok && transfers > 0, "gear_hold written at random phase in lock drops with one flush");

    // loss of reference
    restart();
    write_reg(4'd7, 32'h0064_0400);
    updates(40);
    running = 1'b0;
    #600;
    running = 1'b1;
    updates(20);
    read_reg(4'd2, value);
    check(!value[5], "60 register clocks without clk_upd stay under a lor limit of 100");
    write_reg(4'd7, 32'h0020_0400);
    updates(40);
    running = 1'b0;
    #600;
    read_reg(4'd2, value);
    ok = value[5];
    running = 1'b1;
    count = 0;
    while (state != 4'd0 && count < 40) begin
      updates(1);
      count = count + 1;
    end
    check(ok && state == 4'd0, "60 register clocks without clk_upd set lor, and the sequencer restarts when it returns");
    write_reg(4'd2, 32'h20);
    read_reg(4'd2, value);
    check(!value[5], "lor clears on a write of 1");
    write_reg(4'd7, 32'h0000_0400);
    running = 1'b0;
    #1000;
    running = 1'b1;
    read_reg(4'd2, value);
    check(!value[5], "a lor limit of 0 turns the watchdog off");

    if (errors != 0)
      $fatal(1, "FAIL tb_regs: %0d checks failed", errors);
    $display("PASS tb_regs");
    $finish;
  end

endmodule
