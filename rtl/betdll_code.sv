module betdll_code (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       carry,
  input  logic       borrow,
  input  logic       load,
  input  logic [1:0] load_band,
  input  logic [7:0] load_code,
  output logic [1:0] band,
  output logic [7:0] code
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= 2'd0;
      code <= 8'd255;
    end else if (load) begin
      band <= load_band;
      code <= load_code;
    end else if (carry && !borrow && code != 8'd255) begin
      code <= code + 8'd1;
    end else if (borrow && !carry && code != 8'd0) begin
      code <= code - 8'd1;
    end
  end

endmodule
