// Rising and falling edges are counted by separate flops, so that no flop needs both edges.
module gray_count #(
  parameter int WIDTH = 12
) (
  input  logic             fb4,
  input  logic             reset_n,
  output logic [WIDTH-1:0] rising,
  output logic [WIDTH-1:0] falling
);

  logic [WIDTH-1:0] rising_count;
  logic [WIDTH-1:0] falling_count;
  logic [WIDTH-1:0] rising_next;
  logic [WIDTH-1:0] falling_next;

  assign rising_next = rising_count + 1'b1;
  assign falling_next = falling_count + 1'b1;

  always_ff @(posedge fb4 or negedge reset_n)
    if (!reset_n) begin
      rising_count <= '0;
      rising <= '0;
    end else begin
      rising_count <= rising_next;
      rising <= rising_next ^ (rising_next >> 1);
    end

  always_ff @(negedge fb4 or negedge reset_n)
    if (!reset_n) begin
      falling_count <= '0;
      falling <= '0;
    end else begin
      falling_count <= falling_next;
      falling <= falling_next ^ (falling_next >> 1);
    end

endmodule
