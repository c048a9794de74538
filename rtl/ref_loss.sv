// watched toggles on every ref4 rising edge. It is sampled on both edges of fb4, because at lock
// the two clocks share a frequency and one sampling edge may sit on the toggle's transition for
// good, where it can resolve either way each cycle. The other edge is then half a period clear.
module ref_loss #(
  parameter int QUIET = 3
) (
  input  logic fb4,
  input  logic reset_n,
  input  logic watched,
  input  logic acknowledge,
  input  logic arm,
  output logic lost,
  output logic loss_toggle,
  output logic pump_on
);

  logic       missing;
  logic       rise_meta;
  logic       rise_sample;
  logic       rise_last;
  logic       fall_meta;
  logic       fall_sample;
  logic       fall_last;
  logic       fall_changed;
  logic       changed;
  logic [1:0] quiet;
  logic [1:0] quiet_next;
  logic       missing_next;
  logic       primed;
  logic       acknowledged;
  logic       pending;
  logic       queued;
  logic       detected;
  logic       send;
  logic       toggle_next;
  logic       queued_next;
  logic       pump_reset_n;
  logic       blocked;

  always_ff @(posedge fb4 or negedge reset_n)
    if (!reset_n) begin
      rise_meta <= 1'b0;
      rise_sample <= 1'b0;
      rise_last <= 1'b0;
    end else begin
      rise_meta <= watched;
      rise_sample <= rise_meta;
      rise_last <= rise_sample;
    end

  always_ff @(negedge fb4 or negedge reset_n)
    if (!reset_n) begin
      fall_meta <= 1'b0;
      fall_sample <= 1'b0;
      fall_last <= 1'b0;
      fall_changed <= 1'b0;
    end else begin
      fall_meta <= watched;
      fall_sample <= fall_meta;
      fall_last <= fall_sample;
      fall_changed <= fall_sample != fall_last;
    end

  synchroniser acknowledge_stages (
    .clock(fb4), .reset_n(reset_n), .d(acknowledge), .q(acknowledged)
  );

  assign changed = rise_sample != rise_last || fall_changed;
  // quiet counts only once a change has come through the synchronisers, which start from reset
  assign quiet_next = changed || !primed ? 2'd0 : (quiet == 2'(QUIET) ? quiet : quiet + 1'b1);
  assign missing_next = quiet_next == 2'(QUIET);

  // A detection is sent as a toggle only once ref4 has acknowledged the last one. One made before
  // that is queued and sent with the acknowledge, because a second toggle in flight would cancel
  // the first when a lone ref4 edge splits a loss in two.
  assign pending = acknowledged != loss_toggle;
  assign detected = missing_next && !missing;
  assign send = (detected || queued) && !pending;
  assign toggle_next = send ? !loss_toggle : loss_toggle;
  assign queued_next = (detected && pending) || (queued && !send);

  // lost holds until ref4 has taken every loss, so that lock stays low until it has
  always_ff @(posedge fb4 or negedge reset_n)
    if (!reset_n) begin
      primed <= 1'b0;
      quiet <= '0;
      missing <= 1'b0;
      queued <= 1'b0;
      lost <= 1'b0;
      loss_toggle <= 1'b0;
    end else begin
      if (changed) primed <= 1'b1;
      quiet <= quiet_next;
      missing <= missing_next;
      queued <= queued_next;
      loss_toggle <= toggle_next;
      lost <= missing_next || queued_next || toggle_next != acknowledged;
    end

  // arm rises only as realign falls, while the divider still holds fb4, so these flops leave
  // reset with fb4 stopped and the first fb4 edge after the restart enables the pump
  assign pump_reset_n = reset_n & arm;

  always_ff @(posedge fb4 or negedge pump_reset_n)
    if (!pump_reset_n) begin
      pump_on <= 1'b0;
      blocked <= 1'b0;
    end else if (missing_next) begin
      pump_on <= 1'b0;
      blocked <= 1'b1;
    end else if (!blocked) begin
      pump_on <= 1'b1;
    end

endmodule
