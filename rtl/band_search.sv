// Counts are of both fb4 edges, so a window of W ref4 cycles reads 2 W at the target. The
// oscillator's frequency falls as the code rises, by a band step of 1.1 % at tt. A short window
// reads one count in 256, a third of a step, so steps 1 to 3 keep their bit only at 2 W or more.
// They can then end one band low near the boundary that they decide, but never high and never two
// bands off. The last window keeps its bit above the target less half a step, and moves the code
// one band up where its count shows the target past the next boundary, half a step above. The
// search so ends on the nearest band, within one count of the last window. A window that spans a
// reference loss (discard) or a ref4 cycle stretched by missing reference edges (skipped) is
// counted again from its settling wait.
module band_search #(
  parameter int SETTLE = 16,
  parameter int SHORT = 128,
  parameter int LONG = 512,
  parameter int GUARD = 4,
  parameter logic [11:0] KEEP_SHORT = 12'd256,
  parameter logic [11:0] KEEP_LONG = 12'd1019,
  parameter logic [11:0] ABOVE_LONG = 12'd1029,
  parameter logic [11:0] BOTTOM_SHORT = 12'd253,
  parameter logic [11:0] TOP_LONG = 12'd1036
) (
  input  logic        ref4,
  input  logic        reset_n,
  input  logic        start,
  input  logic        clear,
  input  logic        abort,
  input  logic        discard,
  input  logic        skipped,
  input  logic [11:0] edges,
  output logic [3:0]  code,
  output logic        busy,
  output logic        done,
  output logic        failed
);

  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, GUARDING} state_t;

  state_t      state;
  logic [9:0]  timer;
  logic [1:0]  bit_index;
  logic        checking;
  logic [11:0] first;
  logic [11:0] count;
  logic        keep;
  logic [3:0]  kept;
  logic [3:0]  final_code;
  logic [3:0]  bit_mask;

  assign bit_mask = 4'b0001 << bit_index;
  assign keep = (checking || bit_index != 2'd0) ? count >= KEEP_SHORT : count >= KEEP_LONG;
  assign kept = keep ? code : code & ~bit_mask;
  assign final_code = keep && count > ABOVE_LONG && code != 4'd15 ? code + 1'b1 : kept;

  always_ff @(posedge ref4 or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      timer <= '0;
      bit_index <= 2'd3;
      checking <= 1'b0;
      first <= '0;
      count <= '0;
      code <= 4'b1000;
      busy <= 1'b0;
      done <= 1'b0;
      failed <= 1'b0;
    end else if (clear) begin
      state <= IDLE;
      timer <= '0;
      bit_index <= 2'd3;
      checking <= 1'b0;
      first <= '0;
      count <= '0;
      code <= 4'b1000;
      busy <= 1'b0;
      done <= 1'b0;
      failed <= 1'b0;
    end else if (abort) begin
      state <= IDLE;
      busy <= 1'b0;
    end else if (start) begin
      state <= SETTLING;
      timer <= 10'(SETTLE - 1);
      bit_index <= 2'd3;
      checking <= 1'b0;
      code <= 4'b1000;
      busy <= 1'b1;
      done <= 1'b0;
      failed <= 1'b0;
    end else if ((discard && state != IDLE) || (skipped && state == COUNTING)) begin
      state <= SETTLING;
      timer <= 10'(SETTLE - 1);
    end else begin
      case (state)
        SETTLING:
          if (timer == '0) begin
            state <= COUNTING;
            first <= edges;
            timer <= (checking || bit_index != 2'd0) ? 10'(SHORT - 1) : 10'(LONG - 1);
          end else begin
            timer <= timer - 1'b1;
          end

        COUNTING:
          if (timer == '0) begin
            state <= GUARDING;
            count <= edges - first;
            timer <= 10'(GUARD - 1);
          end else begin
            timer <= timer - 1'b1;
          end

        // the guard lets a reference loss that ended the window reach discard first
        GUARDING:
          if (timer != '0) begin
            timer <= timer - 1'b1;
          end else if (checking) begin
            state <= IDLE;
            busy <= 1'b0;
            done <= count >= BOTTOM_SHORT;
            failed <= count < BOTTOM_SHORT;
          end else if (bit_index != 2'd0) begin
            state <= SETTLING;
            timer <= 10'(SETTLE - 1);
            code <= kept | (bit_mask >> 1);
            bit_index <= bit_index - 1'b1;
          end else if (final_code == 4'd0) begin
            // code 0 was never counted, so count it once to tell a far target from a near one
            state <= SETTLING;
            timer <= 10'(SETTLE - 1);
            code <= 4'd0;
            checking <= 1'b1;
          end else begin
            state <= IDLE;
            code <= final_code;
            busy <= 1'b0;
            done <= !(final_code == 4'd15 && count > TOP_LONG);
            failed <= final_code == 4'd15 && count > TOP_LONG;
          end

        default: ;
      endcase
    end

endmodule
