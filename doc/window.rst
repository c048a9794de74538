Window
======

The window sets ``wide`` when the PFD's up and dn pulses differ by more than its threshold, 100 to
150 ps at every corner (row lock_window), in either order. The logic's lock detector reads it once
a ref4 period.

Threshold
---------

Each of up and dn drives two current-starved ramps that differ only in their capacitor: a long
ramp with 27 fF of cap_cmim and a short one with its parasitics alone. A ramp is precharged to
VDDA while its input is low and discharged by a sink of the common ramp current while it is high,
and a kit inverter senses it near VDDA/2. Two NAND latches arbitrate between the edges: one between
up's long ramp and dn's short ramp, the other between dn's long ramp and up's short ramp. The
leading input's long ramp wins only when it leads by more than the difference of the two ramp
delays, ΔC x (VDDA - Vtrip) / I. The inverters, the switches and the latch inputs are the same in
both paths, so their delays cancel. A latch is used rather than a flip-flop, because a flip-flop's
setup time would add an offset that does not cancel.

Both ramps of the later input must trip before the PFD's reset ends the pulses, so the short ramp
is kept to its parasitics (about 20 ps to trip at about 150 uA) against a reset pulse of at least
100 ps.

Ramp current
------------

The ramp current is trimmed by a replica loop so that it follows the reference period instead of
rppd. A replica ramp of a tenth of the current discharges a 256 fF cap_cmim (Ct) for exactly one
ref4 period (ref8 from a toggle flip-flop on ref4 is high for one period whatever ref4's duty
cycle), holds its end voltage for half a period and is precharged in the other half. After ref8
falls a pulse of three delay cells enables a transconductor that compares the end voltage with
VDDA/2 and charges the hold capacitor of vtrim. vtrim sets a trim current that adds to a tenth of
ibias in a PMOS diode, mirrored into the ramps' NMOS diode. In lock the replica reaches VDDA/2 at
the end of the period, so that

   I = 10 x Ct x VDDA / (2 x Tref4)

and the threshold is ΔC / (10 Ct) x Tref4 (136 ps), a capacitor ratio times a share of the reference
period. The inverters' trip point and the transconductor's offset enter through the ratio of the two
swings, and the inverters' slower response to the long ramp's slope adds to the difference.

The loop moves only in the update pulses, which need a ref4 edge, so vtrim holds while the
reference is lost. On the return the first replica ramp may have run for the whole loss, and the
loop recovers from that single wrong update within the row window_recovery (400 ns, before the
lock detector can count its clean cycles).

Flag
----

Either latch's win clocks a sticky flip-flop, which an output flip-flop samples on ref4's falling
edge. The sticky flip-flop is cleared by a pulse of one delay cell after ref4 falls, once the
output has taken it. ref4 enters through lshift, and wide leaves at VDDD through an inverter.

Ports
-----

=======  =========  ==============================================================
port     direction  function
=======  =========  ==============================================================
up, dn   in         PFD outputs at VDDA
ref4     in         reference divided by 4, at VDDD
wide     out        up and dn differed by more than the threshold in the last ref4
                    period, at VDDD, changes on ref4's falling edge
ibias    in         100 uA from bias
=======  =========  ==============================================================

Bench
-----

The window bench (cells pfd, window, bias and lshift) drives ref and fb as PWL sources at VDDA
through 50 ohm with 50 ps edges into the PFD, whose outputs also carry the pump's switch gates and
wire, and ref4 at VDDD from a PWL source through 50 ohm. The window and the PFD have supplies of
their own for their power.

The start run goes from the operating point at zero skew for 32 ref4 periods. wide must read low
after every ref4 falling edge from the second on, and the trim voltage after the last update
starts every later run. Each bisection run has four ref4 periods at zero skew (wide must stay low),
three with fb late by the up-order skew and three with fb early by the dn-order skew, and wide is
read 2 ns after the second and third ref4 falling edges of each. A top run at 256 ps must set wide
in both orders, and eight halvings of each bracket follow, so the skew is known to 1 ps. The figure
is the mean difference of the up and dn rising edges at the window's inputs over the segment at
the smallest skew that set wide, and threshold_ps is the order further from the band. The
recovery run stops ref, fb and ref4 for 2 us after 12 ref4 periods and runs 32 more.

Results
-------

Every figure is from the schematic with estimated wire loads, by ``signoff sim
signoff/liftick.toml window --corner CORNER -j 1``.

==================  ========  ========  ========  ============
figure              tt        slow      fast      limit
==================  ========  ========  ========  ============
threshold_ps        123.6     142.8     96.3      100 to 150
threshold_up_ps     124.6     142.8     98.4
threshold_dn_ps     123.6     142.8     96.3
recovery_ns         128.2     281.9     51.4      at most 400
trim_droop_mv       2.7       0.8       1.6
replica_end_v       0.779     0.666     0.730
window_power_uw     214.6     235.4     231.6
pfd_power_uw        151.6     139.0     166.4
==================  ========  ========  ========  ============

lock_window is not met at fast. The difference of the two ramp delays spreads about 1.5 to 1 from
slow to fast while the replica holds the current within 7 %, so the spread lies in the ramps and
their detectors (see the design failures). The window's power excludes ibias (100 uA from VDDA, counted in bias); the
pump's power was not measured in this bench. The first update after the return carries an error of
87 to 110 % of the current, because the replica ran through the whole loss.

A copy with both long-ramp capacitors shorted to vss failed the bench at tt (wide never set at a
skew of 256 ps, exit 1), so lock_window is unmet on it.
