// A word taken from another domain bit by bit is passed on only after two equal samples in a
// row, so that a sample caught while several bits change is never seen whole.
module word_synchroniser #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] sampled;
  logic [WIDTH-1:0] previous;

  synchroniser #(.WIDTH(WIDTH), .RESET(RESET)) stages (
    .clock(clock), .reset_n(reset_n), .d(d), .q(sampled)
  );

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      previous <= RESET;
      q <= RESET;
    end else begin
      previous <= sampled;
      if (sampled == previous) q <= sampled;
    end

endmodule
