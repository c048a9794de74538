module relock #(
  parameter int ALIGN = 2
) (
  input  logic ref4,
  input  logic reset_n,
  input  logic start,
  input  logic stop,
  output logic realign,
  output logic arm
);

  typedef enum logic [1:0] {IDLE, WAITING, ALIGNING, ARMED} state_t;

  state_t     state;
  logic [1:0] timer;

  always_ff @(posedge ref4 or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      timer <= '0;
      realign <= 1'b0;
      arm <= 1'b0;
    end else if (stop) begin
      state <= IDLE;
      timer <= '0;
      realign <= 1'b0;
      arm <= 1'b0;
    end else if (start) begin
      state <= WAITING;
      realign <= 1'b0;
      arm <= 1'b0;
    end else begin
      case (state)
        WAITING: begin
          state <= ALIGNING;
          timer <= 2'(ALIGN - 1);
          realign <= 1'b1;
        end

        ALIGNING:
          if (timer == '0) begin
            state <= ARMED;
            realign <= 1'b0;
            arm <= 1'b1;
          end else begin
            timer <= timer - 1'b1;
          end

        default: ;
      endcase
    end

endmodule
