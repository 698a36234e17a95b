`timescale 1ns/1ps
module tb_kcounter;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       count = 1'b0;
  logic       late = 1'b0;
  logic [2:0] k = 3'd2;
  logic       flush = 1'b0;
  logic       clear = 1'b0;
  logic       carry, borrow;
  logic [4:0] up_count, down_count;

  integer errors = 0;
  integer carries, borrows;
  integer first_carry, first_borrow;
  logic   carry_seen, borrow_seen;
  logic   ok;

  betdll_kcounter dut (
    .clk(clk), .rst_n(rst_n), .count(count), .late(late), .k(k),
    .flush(flush), .clear(clear), .carry(carry), .borrow(borrow),
    .up_count(up_count), .down_count(down_count)
  );

  always #5 clk = ~clk;

  initial begin
    #100000;
    $fatal(1, "FAIL tb_kcounter: timeout");
  end

  task automatic check(input logic condition, input string name);
    if (condition) begin
      $display("PASS %s", name);
    end else begin
      $display("FAIL %s", name);
      errors = errors + 1;
    end
  endtask

  // carry and borrow are sampled just before the edge that takes them
  task automatic vote(input logic is_late);
    @(negedge clk);
    count = 1'b1;
    late = is_late;
    #1;
    carry_seen = carry;
    borrow_seen = borrow;
    @(posedge clk);
    #1;
    count = 1'b0;
  endtask

  task automatic empty();
    @(negedge clk);
    clear = 1'b1;
    @(posedge clk);
    #1;
    clear = 1'b0;
  endtask

  task automatic run_one_side(input logic [2:0] modulus_log, input logic is_late, input string name);
    integer n, events, first, size;
    logic other;
    size = 1 << modulus_log;
    k = modulus_log;
    empty();
    events = 0;
    first = 0;
    other = 1'b0;
    for (n = 1; n <= 2 * size; n = n + 1) begin
      vote(is_late);
      if (is_late ? carry_seen : borrow_seen) begin
        events = events + 1;
        if (first == 0)
          first = n;
      end
      if (is_late ? borrow_seen : carry_seen)
        other = 1'b1;
    end
    check(first == size && events == 2 && !other, name);
  endtask

  initial begin
    #12;
    rst_n = 1'b1;

    // one overflow per 2^k votes of one kind
    run_one_side(3'd2, 1'b1, "carry after exactly 4 late votes at k = 2");
    run_one_side(3'd5, 1'b1, "carry after exactly 32 late votes at k = 5");
    run_one_side(3'd2, 1'b0, "borrow after exactly 4 early votes at k = 2");
    run_one_side(3'd5, 1'b0, "borrow after exactly 32 early votes at k = 5");
    run_one_side(3'd3, 1'b1, "carry after exactly 8 late votes at k = 3");
    run_one_side(3'd4, 1'b0, "borrow after exactly 16 early votes at k = 4");

    // alternating votes
    k = 3'd2;
    empty();
    carries = 0;
    borrows = 0;
    first_carry = 0;
    first_borrow = 0;
    for (int n = 1; n <= 64; n = n + 1) begin
      vote(n % 2 == 1);
      if (carry_seen) begin
        carries = carries + 1;
        if (first_carry == 0)
          first_carry = n;
      end
      if (borrow_seen) begin
        borrows = borrows + 1;
        if (first_borrow == 0)
          first_borrow = n;
      end
    end
    check(carries == 8 && borrows == 8 && first_carry == 7 && first_borrow == 8,
          "alternating votes give eight carries and eight borrows in 64 updates");

    // no cross clearing
    k = 3'd5;
    empty();
    repeat (3) vote(1'b1);
    repeat (5) vote(1'b0);
    vote(1'b1);
    check(up_count == 5'd4 && down_count == 5'd5, "an early vote leaves the up counter alone");
    repeat (27) vote(1'b0);
    check(up_count == 5'd4 && down_count == 5'd0 && borrow_seen, "a borrow leaves the up counter alone");

    // idle and clear
    @(negedge clk);
    count = 1'b0;
    late = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check(up_count == 5'd4 && down_count == 5'd0 && !carry && !borrow, "counters hold without count");
    empty();
    check(up_count == 5'd0 && down_count == 5'd0, "clear empties both counters");

    // flush after a drop from k = 5 to k = 2
    k = 3'd5;
    repeat (30) vote(1'b1);
    repeat (17) vote(1'b0);
    check(up_count == 5'd30 && down_count == 5'd17, "counts built up at k = 5");
    @(negedge clk);
    k = 3'd2;
    flush = 1'b1;
    #1;
    ok = carry && borrow;
    @(posedge clk);
    #1;
    flush = 1'b0;
    check(ok, "flush gives carry and borrow from counts above the new modulus");
    check(up_count == 5'd0 && down_count == 5'd0, "flush empties both counters");

    repeat (4) vote(1'b1);
    repeat (3) vote(1'b0);
    check(up_count == 5'd0 && down_count == 5'd3, "counts restart after the flush");
    @(negedge clk);
    flush = 1'b1;
    #1;
    ok = !carry && !borrow;
    @(posedge clk);
    #1;
    flush = 1'b0;
    check(ok, "flush gives nothing from counts below the modulus");

    k = 3'd5;
    repeat (4) vote(1'b1);
    @(negedge clk);
    k = 3'd2;
    flush = 1'b1;
    #1;
    ok = carry && !borrow;
    @(posedge clk);
    #1;
    flush = 1'b0;
    check(ok, "flush gives a carry from a count exactly at the modulus");

    // a count left above a smaller modulus wraps on its next vote
    k = 3'd5;
    repeat (10) vote(1'b1);
    k = 3'd2;
    vote(1'b1);
    check(carry_seen && up_count == 5'd0, "count above the modulus wraps on the next vote");

    // reset
    repeat (5) vote(1'b0);
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(up_count == 5'd0 && down_count == 5'd0, "reset empties both counters");
    rst_n = 1'b1;

    if (errors != 0)
      $fatal(1, "FAIL tb_kcounter: %0d checks failed", errors);
    $display("PASS tb_kcounter");
    $finish;
  end

endmodule
