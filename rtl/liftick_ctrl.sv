module liftick_ctrl (
  input  logic       rst_n,
  input  logic       en,
  input  logic       ref4,
  input  logic       fb4,
  input  logic       wide,
  input  logic       pclk,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       lock,
  output logic       bias_en,
  output logic [3:0] band,
  output logic       preset,
  output logic       dis,
  output logic       realign
);

  logic        ref4_reset_n;
  logic        fb4_reset_n;
  logic        pclk_reset_n;
  logic        enable;
  logic        watched;
  logic [11:0] rising_gray;
  logic [11:0] falling_gray;
  logic [11:0] rising_sample;
  logic [11:0] falling_sample;
  logic [11:0] rising_edges;
  logic [11:0] edges;
  logic        lost;
  logic        loss_toggle;
  logic        loss_sample;
  logic        loss_seen;
  logic        loss;
  logic        pump_on;
  logic [6:0]  regs_control;
  logic [6:0]  control_word;
  logic        restart_seen;
  logic        restart;
  logic [3:0]  search_code;
  logic        search_busy;
  logic        search_done;
  logic        search_failed;
  logic        search_start;
  logic        search_abort;
  logic        relock_start;
  logic        relock_stop;
  logic        tracking;
  logic        arm;
  logic        lock_held;
  logic        lost_lock;
  logic        lock_loss_toggle;
  logic [11:0] edges_last;
  logic [3:0]  still;
  logic        stalled;
  logic        stall;
  logic        skipped;
  logic        timed_out;
  logic        lock_lost;
  logic [11:0] monitor_count;
  logic        monitor_error;
  logic        monitor_valid;

  // each binary bit is the parity of the Gray bits from it up
  function automatic logic [11:0] from_gray(input logic [11:0] gray);
    for (int i = 0; i < 12; i++) from_gray[i] = ^(gray >> i);
  endfunction

  // resets: asserted at once, released on the domain's own clock
  synchroniser #(.RESET(1'b0)) ref4_reset (
    .clock(ref4), .reset_n(rst_n), .d(1'b1), .q(ref4_reset_n)
  );
  synchroniser #(.RESET(1'b0)) fb4_reset (
    .clock(fb4), .reset_n(rst_n), .d(1'b1), .q(fb4_reset_n)
  );
  synchroniser #(.RESET(1'b0)) pclk_reset (
    .clock(pclk), .reset_n(rst_n), .d(1'b1), .q(pclk_reset_n)
  );

  synchroniser enable_stages (.clock(ref4), .reset_n(ref4_reset_n), .d(en), .q(enable));

  // reference activity, watched from fb4
  always_ff @(posedge ref4 or negedge ref4_reset_n)
    if (!ref4_reset_n) watched <= 1'b0;
    else watched <= !watched;

  ref_loss reference_watch (
    .fb4(fb4), .reset_n(fb4_reset_n), .watched(watched), .acknowledge(loss_seen), .arm(arm),
    .lost(lost), .loss_toggle(loss_toggle), .pump_on(pump_on)
  );

  synchroniser loss_stages (.clock(ref4), .reset_n(ref4_reset_n), .d(loss_toggle), .q(loss_sample));

  always_ff @(posedge ref4 or negedge ref4_reset_n)
    if (!ref4_reset_n) loss_seen <= 1'b0;
    else loss_seen <= loss_sample;

  assign loss = loss_sample != loss_seen;

  // fb4 edges, counted in fb4 and read in ref4
  gray_count feedback_count (.fb4(fb4), .reset_n(fb4_reset_n), .rising(rising_gray), .falling(falling_gray));

  synchroniser #(.WIDTH(24)) count_stages (
    .clock(ref4), .reset_n(ref4_reset_n), .d({rising_gray, falling_gray}),
    .q({rising_sample, falling_sample})
  );

  assign rising_edges = from_gray(rising_sample);
  assign edges = rising_edges + from_gray(falling_sample);

  // fb4 stopped: no edge in STALL ref4 cycles, longer than the realign's own pause
  localparam logic [3:0] STALL = 4'd8;

  always_ff @(posedge ref4 or negedge ref4_reset_n)
    if (!ref4_reset_n) begin
      edges_last <= '0;
      still <= '0;
    end else begin
      edges_last <= edges;
      if (edges != edges_last) still <= '0;
      else if (still != STALL) still <= still + 1'b1;
    end

  assign stalled = still == STALL;
  assign stall = still == STALL - 1'b1 && edges == edges_last;

  // A ref4 cycle holds 2 fb4 edges at the target and at most 3 within the search's reach, where
  // fb4 runs at under 1.5 times ref4. Four or more mean a ref4 cycle stretched by missing
  // reference edges, which would inflate a search window's count.
  localparam logic [11:0] SKIPPED = 12'd4;

  assign skipped = edges - edges_last >= SKIPPED;

  // register settings
  word_synchroniser #(.WIDTH(7), .RESET(7'b000_1000)) control_stages (
    .clock(ref4), .reset_n(ref4_reset_n), .d(regs_control), .q(control_word)
  );

  always_ff @(posedge ref4 or negedge ref4_reset_n)
    if (!ref4_reset_n) restart_seen <= 1'b0;
    else restart_seen <= control_word[4];

  assign restart = control_word[4] != restart_seen;

  seq sequencer (
    .ref4(ref4), .reset_n(ref4_reset_n), .enable(enable), .manual(control_word[6]),
    .hold(control_word[5]), .manual_code(control_word[3:0]), .restart(restart), .loss(loss),
    .locked(lock_held), .search_code(search_code), .search_busy(search_busy), .search_done(search_done),
    .search_failed(search_failed), .lost_lock(lock_lost), .bias_en(bias_en), .preset(preset),
    .band(band), .search_start(search_start), .search_abort(search_abort),
    .relock_start(relock_start), .relock_stop(relock_stop), .tracking(tracking), .timed_out(timed_out)
  );

  band_search search (
    .ref4(ref4), .reset_n(ref4_reset_n), .clear(!enable), .start(search_start), .abort(search_abort),
    .discard(loss), .skipped(skipped), .edges(edges), .code(search_code), .busy(search_busy), .done(search_done),
    .failed(search_failed)
  );

  relock restart_loop (
    .ref4(ref4), .reset_n(ref4_reset_n), .start(relock_start || (tracking && loss)),
    .stop(relock_stop), .realign(realign), .arm(arm)
  );

  lock_det detector (
    .ref4(ref4), .reset_n(ref4_reset_n), .enable(tracking && arm && !stalled), .clear(loss), .wide(wide),
    .lock(lock_held), .lost(lost_lock)
  );

  always_ff @(posedge ref4 or negedge ref4_reset_n)
    if (!ref4_reset_n) lock_loss_toggle <= 1'b0;
    else if (lock_lost) lock_loss_toggle <= !lock_loss_toggle;

  assign lock_lost = lost_lock || (tracking && stall);

  // frequency monitor: fb4's rising edges over 2,048 ref4 cycles
  freq_mon monitor (
    .ref4(ref4), .reset_n(ref4_reset_n), .rising(rising_edges),
    .discard(!tracking || !arm || loss || lock_lost), .lock(lock_held), .count(monitor_count),
    .error(monitor_error), .valid(monitor_valid)
  );

  regs registers (
    .pclk(pclk), .rst_n(rst_n), .reset_n(pclk_reset_n), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata),
    .core({lock_held, search_failed || timed_out, search_done && !timed_out, search_busy, lock_loss_toggle, band}),
    .reference({lost, loss_toggle}), .monitor({monitor_valid, monitor_error, monitor_count}),
    .control(regs_control)
  );

  // a reference loss clears lock and stops the pump from fb4, while ref4 is still
  assign lock = lock_held && !lost;
  assign dis = !(arm && pump_on);

endmodule
