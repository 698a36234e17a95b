module betdll_words (
  input  logic [8:1] q,
  output logic       band_match,
  output logic       lock_match
);

  // (q1, q2, q5, q8) = (0, 0, 1, 0) holds only for T < D < 1.5T while D < 8T. q5 rather than q4,
  // because tap4's falling edge sits (D - T) / 2 from the sampling edge and the receiver's duty
  // error eats that margin where band 3 barely reaches T
  assign band_match = !q[1] && !q[2] && q[5] && !q[8];

  // both pairs are needed because q2 and q6 alone sit on reference edges at D = 2T
  assign lock_match = !q[2] && q[6] && !q[3] && q[5];

endmodule
