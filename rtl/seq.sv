// A loss of lock while tracking starts a new search unless hold or manual is set. A reference
// loss never does: it restarts only the realign and the pump, with the codes kept. A search whose
// release leads to no lock within TIMEOUT ref4 cycles is run again, and after a second such miss
// the sequence stops in FAILED. TIMEOUT is about 8 us, over twice the slowest good acquisition, so
// that it serves only a search that a disturbed reference has misled.
module seq #(
  parameter int START = 80,
  parameter int RELEASE = 4,
  parameter int TIMEOUT = 625
) (
  input  logic       ref4,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       manual,
  input  logic       hold,
  input  logic [3:0] manual_code,
  input  logic       restart,
  input  logic       loss,
  input  logic       locked,
  input  logic [3:0] search_code,
  input  logic       search_busy,
  input  logic       search_done,
  input  logic       search_failed,
  input  logic       lost_lock,
  output logic       bias_en,
  output logic       preset,
  output logic [3:0] band,
  output logic       search_start,
  output logic       search_abort,
  output logic       relock_start,
  output logic       relock_stop,
  output logic       tracking,
  output logic       timed_out
);

  typedef enum logic [2:0] {OFF, STARTING, SEARCHING, RELEASING, TRACKING, FAILED} state_t;

  state_t     state;
  logic [6:0] timer;
  logic       launched;
  logic       timing;
  logic       missed;
  logic [9:0] waited;

  assign search_abort = state != SEARCHING;
  assign relock_stop = state != TRACKING;
  assign tracking = state == TRACKING;

  always_ff @(posedge ref4 or negedge reset_n)
    if (!reset_n) begin
      state <= OFF;
      timer <= '0;
      launched <= 1'b0;
      timing <= 1'b0;
      missed <= 1'b0;
      waited <= '0;
      timed_out <= 1'b0;
      bias_en <= 1'b0;
      preset <= 1'b1;
      band <= 4'b1000;
      search_start <= 1'b0;
      relock_start <= 1'b0;
    end else begin
      search_start <= 1'b0;
      relock_start <= 1'b0;

      if (!enable) begin
        state <= OFF;
        timer <= '0;
        launched <= 1'b0;
        timing <= 1'b0;
        missed <= 1'b0;
        waited <= '0;
        timed_out <= 1'b0;
        bias_en <= 1'b0;
        preset <= 1'b1;
        band <= 4'b1000;
      end else if (restart && state != OFF && state != STARTING) begin
        preset <= 1'b1;
        timing <= 1'b0;
        missed <= 1'b0;
        timed_out <= 1'b0;
        if (manual) begin
          state <= RELEASING;
          band <= manual_code;
          timer <= 7'(RELEASE - 1);
        end else begin
          state <= SEARCHING;
          search_start <= 1'b1;
          launched <= 1'b0;
        end
      end else begin
        case (state)
          OFF: begin
            state <= STARTING;
            timer <= 7'(START - 1);
            bias_en <= 1'b1;
          end

          // oscillator start
          STARTING:
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else if (manual) begin
              state <= RELEASING;
              band <= manual_code;
              timer <= 7'(RELEASE - 1);
            end else begin
              state <= SEARCHING;
              search_start <= 1'b1;
              launched <= 1'b0;
            end

          SEARCHING: begin
            band <= search_code;
            if (search_busy) begin
              launched <= 1'b1;
            end else if (launched && search_done) begin
              state <= RELEASING;
              timer <= 7'(RELEASE - 1);
              timing <= 1'b1;
              waited <= '0;
            end else if (launched && search_failed) begin
              state <= FAILED;
            end
          end

          // preset opens before the divider is realigned
          RELEASING: begin
            preset <= 1'b0;
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              state <= TRACKING;
              relock_start <= 1'b1;
            end
          end

          // a reference loss restarts the relock from the top level at once, and the wait for
          // lock with it
          TRACKING:
            if (!loss && lost_lock && !hold && !manual) begin
              state <= SEARCHING;
              preset <= 1'b1;
              search_start <= 1'b1;
              launched <= 1'b0;
            end else if (locked) begin
              timing <= 1'b0;
              missed <= 1'b0;
            end else if (timing && loss) begin
              waited <= '0;
            end else if (timing && waited == 10'(TIMEOUT - 1)) begin
              preset <= 1'b1;
              timing <= 1'b0;
              if (missed) begin
                state <= FAILED;
                timed_out <= 1'b1;
              end else begin
                state <= SEARCHING;
                search_start <= 1'b1;
                launched <= 1'b0;
                missed <= 1'b1;
              end
            end else if (timing) begin
              waited <= waited + 1'b1;
            end

          default: ;
        endcase
      end
    end

endmodule
