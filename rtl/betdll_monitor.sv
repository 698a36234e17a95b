module betdll_monitor #(
  parameter int VOTE_WINDOW_LOG = 10,
  parameter int EVENT_WINDOW_LOG = 14
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        carry,
  input  logic        borrow,
  output logic [10:0] balance,
  output logic [15:0] carries,
  output logic [15:0] borrows
);

  logic [VOTE_WINDOW_LOG-1:0]  votes;
  logic signed [11:0]          vote_sum, vote_sum_next;
  logic [EVENT_WINDOW_LOG-1:0] updates;
  logic [15:0]                 carry_sum, borrow_sum, carry_sum_next, borrow_sum_next;

  assign vote_sum_next   = early ? vote_sum + 12'sd1 : vote_sum - 12'sd1;
  assign carry_sum_next  = carry_sum + {15'd0, carry};
  assign borrow_sum_next = borrow_sum + {15'd0, borrow};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      votes      <= '0;
      vote_sum   <= '0;
      updates    <= '0;
      carry_sum  <= '0;
      borrow_sum <= '0;
      balance    <= '0;
      carries    <= '0;
      borrows    <= '0;
    end else begin
      votes   <= votes + 1'b1;
      updates <= updates + 1'b1;

      // a window of early votes only gives +1024, which the 11-bit field holds as +1023
      if (&votes) begin
        vote_sum <= '0;
        balance  <= vote_sum_next > 12'sd1023 ? 11'sd1023 : vote_sum_next[10:0];
      end else begin
        vote_sum <= vote_sum_next;
      end

      if (&updates) begin
        carry_sum  <= '0;
        borrow_sum <= '0;
        carries    <= carry_sum_next;
        borrows    <= borrow_sum_next;
      end else begin
        carry_sum  <= carry_sum_next;
        borrow_sum <= borrow_sum_next;
      end
    end
  end

endmodule
