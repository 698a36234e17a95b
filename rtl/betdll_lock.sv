module betdll_lock (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       stop,
  input  logic       late,
  input  logic       carry,
  input  logic       borrow,
  input  logic [2:0] k_acq,
  input  logic [2:0] k_lock,
  input  logic       gear_hold,
  input  logic       declare,
  output logic       count,
  output logic       flush,
  output logic [2:0] k,
  output logic       locked,
  output logic       lock_event,
  output logic       lol_event
);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] ACQUIRE = 2'd1;
  localparam logic [1:0] LOCK = 2'd2;

  localparam logic [4:0] EXPIRED = 5'd31;
  localparam int BALANCE_LIMIT = 64;

  logic [1:0] state;
  logic       high_gear;
  logic [4:0] carry_age, borrow_age;
  logic [7:0] window_votes;
  logic signed [9:0] balance;

  logic [2:0] k_acq_limited, k_lock_limited;
  logic       acquiring;
  logic signed [9:0] balance_next;
  logic       window_end, drop;

  function automatic logic [2:0] limit_k(input logic [2:0] value);
    if (value < 3'd2)
      limit_k = 3'd2;
    else if (value > 3'd5)
      limit_k = 3'd5;
    else
      limit_k = value;
  endfunction

  assign k_acq_limited  = limit_k(k_acq);
  assign k_lock_limited = limit_k(k_lock);

  assign count  = state != IDLE && !stop && !flush;
  assign locked = state == LOCK;

  // carry and borrow within 32 updates, after which the sequencer's clean false-lock block declares lock
  assign acquiring  = state == ACQUIRE && !flush;
  assign lock_event = acquiring
                    && (carry || carry_age != EXPIRED)
                    && (borrow || borrow_age != EXPIRED);

  // balance over blocks of 256 votes
  assign balance_next = late ? balance - 10'sd1 : balance + 10'sd1;
  assign window_end   = window_votes == 8'd255;
  assign lol_event    = state == LOCK && !stop && !start && window_end
                      && (balance_next > BALANCE_LIMIT || balance_next < -BALANCE_LIMIT);
  assign drop         = state == LOCK && (lol_event || (gear_hold && high_gear));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      high_gear    <= 1'b0;
      flush        <= 1'b0;
      k            <= 3'd2;
      carry_age    <= EXPIRED;
      borrow_age   <= EXPIRED;
      window_votes <= '0;
      balance      <= '0;
    end else begin
      flush <= 1'b0;

      if (stop || start || drop || state != ACQUIRE || flush) begin
        carry_age  <= EXPIRED;
        borrow_age <= EXPIRED;
      end else begin
        carry_age  <= carry ? 5'd0 : (carry_age == EXPIRED ? EXPIRED : carry_age + 5'd1);
        borrow_age <= borrow ? 5'd0 : (borrow_age == EXPIRED ? EXPIRED : borrow_age + 5'd1);
      end

      if (state == LOCK && !stop && !start && !drop && !window_end) begin
        window_votes <= window_votes + 8'd1;
        balance      <= balance_next;
      end else begin
        window_votes <= '0;
        balance      <= '0;
      end

      if (stop) begin
        state     <= IDLE;
        high_gear <= 1'b0;
        flush     <= 1'b0;
        k         <= k_acq_limited;
      end else if (start) begin
        state     <= ACQUIRE;
        high_gear <= 1'b0;
        k         <= k_acq_limited;
      end else if (drop) begin
        // the stored counts overflow once at the acquisition modulus in the next update and are then cleared,
        // because left in place they would carry and borrow together and declare lock again at once
        state     <= ACQUIRE;
        high_gear <= 1'b0;
        flush     <= 1'b1;
        k         <= k_acq_limited;
      end else if (declare || state == LOCK) begin
        state     <= LOCK;
        high_gear <= !gear_hold;
        k         <= gear_hold ? k_acq_limited : k_lock_limited;
      end else begin
        k <= k_acq_limited;
      end
    end
  end

endmodule
