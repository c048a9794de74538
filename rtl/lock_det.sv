// wide is the window's OR over the last ref4 period and changes on ref4's falling edge, so it is
// taken here on the rising edge without a synchroniser.
module lock_det #(
  parameter int CLEAN = 32,
  parameter int SPAN = 32,
  parameter int LIMIT = 4,
  parameter int DELAY = 4
) (
  input  logic ref4,
  input  logic reset_n,
  input  logic enable,
  input  logic clear,
  input  logic wide,
  output logic lock,
  output logic lost
);

  logic [5:0]      clean;
  logic [SPAN-1:0] history;
  logic [5:0]      wide_count;
  logic [5:0]      wide_next;
  logic [2:0]      delay;
  logic            pending;

  assign wide_next = wide_count + {5'd0, wide} - {5'd0, history[SPAN-1]};

  always_ff @(posedge ref4 or negedge reset_n)
    if (!reset_n) begin
      clean <= '0;
      history <= '0;
      wide_count <= '0;
      delay <= '0;
      pending <= 1'b0;
      lock <= 1'b0;
      lost <= 1'b0;
    end else if (!enable || clear) begin
      clean <= '0;
      history <= '0;
      wide_count <= '0;
      delay <= '0;
      pending <= 1'b0;
      lock <= 1'b0;
      lost <= 1'b0;
    end else if (!lock) begin
      lost <= 1'b0;
      if (wide) begin
        clean <= '0;
      end else if (clean == 6'(CLEAN - 1)) begin
        clean <= '0;
        lock <= 1'b1;
        history <= '0;
        wide_count <= '0;
      end else begin
        clean <= clean + 1'b1;
      end
    end else if (pending) begin
      // a loss of lock waits DELAY cycles, so that a reference loss seen late in this domain
      // clears it instead of starting a new search
      if (delay == '0) begin
        pending <= 1'b0;
        lock <= 1'b0;
        lost <= 1'b1;
      end else begin
        delay <= delay - 1'b1;
      end
    end else begin
      history <= {history[SPAN-2:0], wide};
      wide_count <= wide_next;
      if (wide_next >= 6'(LIMIT)) begin
        pending <= 1'b1;
        delay <= 3'(DELAY - 1);
      end
    end

endmodule
