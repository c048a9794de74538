module regs (
  input  logic       pclk,
  input  logic       rst_n,
  input  logic       reset_n,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] pwdata,  // no register takes a write in bit 3
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0] prdata,
  input  logic [8:0] core,
  input  logic [1:0] reference,
  input  logic [13:0] monitor,
  output logic [6:0] control
);

  localparam logic [3:0] CTRL = 4'd0;
  localparam logic [3:0] BAND = 4'd1;
  localparam logic [3:0] STATUS = 4'd2;
  localparam logic [3:0] MON_LOW = 4'd3;
  localparam logic [3:0] MON_HIGH = 4'd4;

  logic [8:0] core_word;
  logic [1:0] reference_word;
  logic       manual;
  logic       hold;
  logic       restart_toggle;
  logic [3:0] manual_code;
  logic       lock_loss_seen;
  logic       reference_loss_seen;
  logic       lock_loss;
  logic       reference_loss;
  logic       lock_loss_next;
  logic       reference_loss_next;
  logic       write;
  logic [7:0] status;
  logic [7:0] read_word;
  logic [13:0] monitor_word;
  logic [13:0] monitor_live;
  logic [5:0]  snapshot;
  logic        monitor_blocked;
  logic        setup_read;

  // The synchronisers leave reset with rst_n itself, since their inputs are asynchronous anyway,
  // so that the first access after reset already reads current values.

  // core: lock, search failed, search done, searching, loss-of-lock toggle, code
  word_synchroniser #(.WIDTH(9), .RESET(9'b0_0000_1000)) core_stages (
    .clock(pclk), .reset_n(rst_n), .d(core), .q(core_word)
  );

  // reference: absent, loss toggle
  word_synchroniser #(.WIDTH(2)) reference_stages (
    .clock(pclk), .reset_n(rst_n), .d(reference), .q(reference_word)
  );

  // monitor: valid, error, count
  word_synchroniser #(.WIDTH(14)) monitor_stages (
    .clock(pclk), .reset_n(rst_n), .d(monitor), .q(monitor_word)
  );

  // After a reference loss the ref4 domain clears valid only on the return, and that clear can
  // reach this domain after absent has fallen. valid is therefore held low from absent until the
  // monitor's own valid has been seen low.
  always_ff @(posedge pclk or negedge reset_n)
    if (!reset_n) monitor_blocked <= 1'b0;
    else monitor_blocked <= reference_word[1] || (monitor_blocked && monitor_word[13]);

  assign monitor_live = {monitor_word[13] && !monitor_blocked && !reference_word[1], monitor_word[12:0]};

  assign write = psel && penable && pwrite;
  assign setup_read = psel && !penable && !pwrite;
  assign lock_loss_next = core_word[4] != lock_loss_seen
                          || (lock_loss && !(write && paddr == STATUS && pwdata[1]));
  assign reference_loss_next = reference_word[0] != reference_loss_seen
                               || (reference_loss && !(write && paddr == STATUS && pwdata[2]));

  always_ff @(posedge pclk or negedge reset_n)
    if (!reset_n) begin
      manual <= 1'b0;
      hold <= 1'b0;
      restart_toggle <= 1'b0;
      manual_code <= 4'b1000;
      lock_loss_seen <= 1'b0;
      reference_loss_seen <= 1'b0;
      lock_loss <= 1'b0;
      reference_loss <= 1'b0;
      snapshot <= '0;
    end else begin
      lock_loss_seen <= core_word[4];
      reference_loss_seen <= reference_word[0];
      lock_loss <= lock_loss_next;
      reference_loss <= reference_loss_next;
      if (write && paddr == CTRL) begin
        manual <= pwdata[0];
        hold <= pwdata[1];
        if (pwdata[2]) restart_toggle <= !restart_toggle;
      end
      if (write && paddr == BAND) manual_code <= pwdata[7:4];
      if (setup_read && paddr == MON_LOW) snapshot <= monitor_live[13:8];
    end

  assign status = {1'b0, core_word[5], reference_word[1], core_word[7], core_word[6],
                   reference_loss_next, lock_loss_next, core_word[8] && !reference_word[1]};

  assign read_word = paddr == CTRL ? {6'd0, hold, manual}
                   : paddr == BAND ? {manual_code, core_word[3:0]}
                   : paddr == STATUS ? status
                   : paddr == MON_LOW ? monitor_live[7:0]
                   : paddr == MON_HIGH ? {snapshot[5:4], 2'd0, snapshot[3:0]}
                   : 8'd0;

  // read data is taken in the setup phase and held through the access phase
  always_ff @(posedge pclk or negedge reset_n)
    if (!reset_n) prdata <= 8'd0;
    else if (setup_read) prdata <= read_word;

  assign control = {manual, hold, restart_toggle, manual_code};

endmodule
