// The window runs free, also while unlocked, so that a loop that never declares lock still shows
// its frequency. A window is discarded when any ref4 cycle of it saw discard (a loss of lock or of
// the reference, a search, a realign, en low), and it restarts when lock is declared, so that a
// count taken across a relock or a cold start never reads as a frequency error.
module freq_mon #(
  parameter int WINDOW = 2048,
  parameter int TARGET = 2048,
  parameter int TOLERANCE = 6
) (
  input  logic        ref4,
  input  logic        reset_n,
  input  logic [11:0] rising,
  input  logic        discard,
  input  logic        lock,
  output logic [11:0] count,
  output logic        error,
  output logic        valid
);

  logic [10:0] cycle;
  logic [11:0] start;
  logic [11:0] edges;
  logic        clean;
  logic        locked;
  logic        declared;
  logic        ended;

  // rising wraps at 4,096, over the 3,072 of the search's fastest fb4 in a window
  assign edges = rising - start;
  assign declared = lock && !locked;
  assign ended = cycle == 11'(WINDOW - 1);

  always_ff @(posedge ref4 or negedge reset_n)
    if (!reset_n) begin
      cycle <= '0;
      start <= '0;
      clean <= 1'b0;
      locked <= 1'b0;
      count <= '0;
      error <= 1'b0;
      valid <= 1'b0;
    end else begin
      locked <= lock;
      if (declared || ended) begin
        cycle <= '0;
        start <= rising;
        clean <= !discard;
      end else begin
        cycle <= cycle + 1'b1;
        if (discard) clean <= 1'b0;
      end

      if (discard || declared) begin
        valid <= 1'b0;
      end else if (ended && clean) begin
        count <= edges;
        error <= edges <= 12'(TARGET - TOLERANCE) || edges >= 12'(TARGET + TOLERANCE);
        valid <= 1'b1;
      end
    end

endmodule
