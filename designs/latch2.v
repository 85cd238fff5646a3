// Two-latch synchronizer: the first latch is transparent while the clock is high, the second
// while it is low, so the second closes half a period after the first. The first stage's output
// is the wire `first`, so the mapping and the timing scripts find both stages by it.
module latch2 (
  input  clock,
  input  async_in,
  output sync_out
);
  reg first;
  reg second;

  always @*
    if (clock)
      first = async_in;

  always @*
    if (!clock)
      second = first;

  assign sync_out = second;
endmodule
