// Two-flop synchronizer with an active-low asynchronous reset that clears both stages. The
// first stage's output is the wire `first`, so the mapping and the timing scripts find both
// stages by it.
module sync2_reset (
  input  clock,
  input  reset_n,
  input  async_in,
  output sync_out
);
  reg first;
  reg second;

  always @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      first <= 1'b0;
      second <= 1'b0;
    end else begin
      first <= async_in;
      second <= first;
    end
  end

  assign sync_out = second;
endmodule
