module synchroniser #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      meta <= RESET;
      q <= RESET;
    end else begin
      meta <= d;
      q <= meta;
    end

endmodule
