module betdll_words (
  input  logic [8:1] q,
  output logic       band_match,
  output logic       lock_match
);

  // (q1, q2, q4, q8) = (0, 0, 1, 0) holds only for T < D < 1.5T while D < 8T
  assign band_match = !q[1] && !q[2] && q[4] && !q[8];

  // both pairs are needed because q2 and q6 alone sit on reference edges at D = 2T
  assign lock_match = !q[2] && q[6] && !q[3] && q[5];

endmodule
