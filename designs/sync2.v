// Two-flop synchronizer. The first stage's output is the wire `first`, so the mapping and the
// timing scripts find both stages by it.
module sync2 (
  input  clock,
  input  async_in,
  output sync_out
);
  reg first;
  reg second;

  always @(posedge clock) begin
    first <= async_in;
    second <= first;
  end

  assign sync_out = second;
endmodule
