`timescale 1ns/1ps
module tb_words;

  logic [8:1] q;
  logic       band_match, lock_match;

  integer errors = 0;
  integer points = 0;
  integer band_wrong = 0;
  integer lock_wrong = 0;
  integer n;
  real    ratio;

  betdll_words dut (.q(q), .band_match(band_match), .lock_match(lock_match));

  task automatic check(input logic condition, input string name);
    if (condition) begin
      $display("PASS %s", name);
    end else begin
      $display("FAIL %s", name);
      errors = errors + 1;
    end
  endtask

  // tap i reads 1 when i*D/8 mod T lies in (T/2, T)
  function automatic logic [8:1] taps_at(input real d_over_t);
    real phase;
    for (int i = 1; i <= 8; i++) begin
      phase = i * d_over_t / 8.0;
      phase = phase - $floor(phase);
      taps_at[i] = phase > 0.5 && phase < 1.0;
    end
  endfunction

  task automatic probe(input real d_over_t);
    q = taps_at(d_over_t);
    #1;
    points = points + 1;
    if (band_match != (d_over_t > 1.0 && d_over_t < 1.5))
      band_wrong = band_wrong + 1;
    if (lock_match != (d_over_t > 0.8 && d_over_t < 4.0 / 3.0))
      lock_wrong = lock_wrong + 1;
  endtask

  initial begin
    // sweep from 0 to 8 in steps of T/2000, offset to miss the exact edges
    for (n = 0; n < 16000; n = n + 1)
      probe(n / 2000.0 + 0.00025);
    check(band_wrong == 0, "acceptance word holds exactly for 1 < D/T < 1.5 over 0 to 8");
    check(lock_wrong == 0, "false-lock check passes exactly for 0.8 < D/T < 1.33 over 0 to 8");

    // just inside and outside each edge
    probe(1.0 - 1e-4);
    probe(1.0 + 1e-4);
    probe(1.5 - 1e-4);
    probe(1.5 + 1e-4);
    check(band_wrong == 0, "acceptance word at 1 and 1.5 T, 1e-4 T either side");
    probe(0.8 - 1e-4);
    probe(0.8 + 1e-4);
    probe(4.0 / 3.0 - 1e-4);
    probe(4.0 / 3.0 + 1e-4);
    check(lock_wrong == 0, "false-lock check at 0.8 and 1.33 T, 1e-4 T either side");

    // harmonics that the old rules let through
    q = taps_at(3.2);
    #1;
    check(!band_match && !q[8] && q[4], "D = 3.2T reads tap8 low and tap4 high but is not accepted");
    q = taps_at(1.05);
    q[4] = 1'b0;
    #1;
    check(band_match, "D = 1.05T with tap4's short pulse missed by the sample is still accepted");
    q = taps_at(2.0 - 1e-3);
    #1;
    check(!lock_match, "false-lock check fails just below 2T");
    q = taps_at(2.0 + 1e-3);
    #1;
    check(!lock_match, "false-lock check fails just above 2T");
    q = taps_at(3.0);
    #1;
    check(!lock_match, "false-lock check fails at 3T");

    $display("INFO %0d points", points);
    if (errors != 0)
      $fatal(1, "FAIL tb_words: %0d checks failed", errors);
    $display("PASS tb_words");
    $finish;
  end

endmodule
