module betdll_kcounter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       count,
  input  logic       late,
  input  logic [2:0] k,
  input  logic       flush,
  input  logic       clear,
  output logic       carry,
  output logic       borrow,
  output logic [4:0] up_count,
  output logic [4:0] down_count
);

  logic [5:0] modulus;
  logic       up_full, down_full;
  logic       up_over, down_over;

  assign modulus = 6'd1 << k;

  // compare against the modulus so a count left above it by a smaller k still wraps
  assign up_full   = {1'b0, up_count} + 6'd1 >= modulus;
  assign down_full = {1'b0, down_count} + 6'd1 >= modulus;
  assign up_over   = {1'b0, up_count} >= modulus;
  assign down_over = {1'b0, down_count} >= modulus;

  always_comb begin
    carry  = 1'b0;
    borrow = 1'b0;
    if (!clear && flush) begin
      carry  = up_over;
      borrow = down_over;
    end else if (!clear && count) begin
      carry  = late & up_full;
      borrow = ~late & down_full;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      up_count   <= '0;
      down_count <= '0;
    end else if (clear || flush) begin
      up_count   <= '0;
      down_count <= '0;
    end else if (count) begin
      if (late)
        up_count <= up_full ? 5'd0 : up_count + 5'd1;
      else
        down_count <= down_full ? 5'd0 : down_count + 5'd1;
    end
  end

endmodule
