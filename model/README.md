# Loop model

`liftick-model` joins an event-driven model of the analog loop with the Verilated `liftick_ctrl`.
It reads the parameter file that the loop bench writes from its block measurements, and gives the
loop's bandwidth, peaking, random jitter, cold start, relock and lock points. `make model` builds it
to `build/bin/liftick-model`, and `make model-test` builds and runs its tests.

## Analog loop

The loop advances from event to event: a reference edge, a feedback edge, the PFD's reset, the
window's threshold, a clock edge of the logic, or the end of a step of at most 1 ns while a current
flows.

| part | model |
|---|---|
| PFD | tri-state. up rises on a reference edge, dn on a feedback edge, and both clear `reset_pulse` after both are high. An edge that finds its output already high is lost |
| pump | sources `i_up(vctl)` while up is high and sinks `i_down(vctl)` while dn is high. While dis is high both go to the dump node and only `leak(vctl)` reaches vctl. The source stops at VDDA and the sink at ground |
| filter | C2 on vctl, R1 in series with C1. For a constant current i the charge C2 vctl + C1 v1 grows as i t, and the voltage across R1 relaxes towards i R1 C1 / (C1 + C2) with the time constant R1 C1 C2 / (C1 + C2). Each step uses this exact solution, with i taken at the step's start |
| preset | holds vctl and the C1 node at `vmid` |
| oscillator | phase is the integral of the band's f(vctl), linear between table points and carried on by the end segments. The integral is exact over the filter's exponentials on each segment, and a feedback edge falls where it reaches `divide` cycles |
| dividers | fb is the oscillator divided by `divide`. realign holds the divider, which restarts `latency` after the first reference edge after realign falls. ref4 and fb4 are ref and fb divided by 4 |
| window | a PFD cycle whose up and dn differ by more than `window` flags. wide is the OR over one ref4 period and changes on ref4's falling edge |
| logic | `liftick_ctrl` evaluated at every edge of ref4, fb4 and pclk (50 MHz, free-running). bias_en starts the oscillator |

The start phases of the reference, the dividers and the oscillator are drawn from a generator with a
fixed seed, so every run repeats exactly.

## Linear part

The open-loop gain at a lock point is G(s) = g Icp Kvco Z(s) / (N s), with Icp the mean of the up and
down currents at the lock vctl, Kvco the band table's slope there, and Z(s) the impedance of C2 in
parallel with R1 and C1 in series. The factor g is `pfd_gain`, the charge that the PFD and pump
deliver a cycle per second of skew near lock over Icp (1 when the file has no such line). It exceeds
1 because near lock the PFD's output pulses differ by more than the input skew. The continuous-time
step error takes the same factor, and the event-driven loop does not. The closed-loop phase transfer is H = N G / (1 + G). The
bandwidth is the frequency where |H| / N falls 3 dB, the peaking the maximum of 20 log(|H| / N),
and the phase margin 180 degrees plus the phase of G where |G| = 1. `summary` takes the lock point
from the nominal reference's run, and prints the spread over every reference's lock point on stderr.

## Random jitter

Each source is shaped by the closed loop and the sources add in power.

| source | input | transfer to the output's phase |
|---|---|---|
| oscillator | `osc_noise` L(f) | \|1 / (1 + G)\|² |
| pump | `pump_noise` current PSD times `reset_pulse` / Tref, the share of the period that both currents are on | \|Z 2π Kvco / (s (1 + G))\|² |
| R1 | 4kT R1 at `temperature` | \|Z / (R1 + 1 / (s C1)) 2π Kvco / (s (1 + G))\|² |
| divider (optional) | `divider_noise` referred to fb | N² \|G / (1 + G)\|² |

Noise tables are read as straight lines in dB against log frequency. The output's L(f) is
integrated from 10 kHz to 100 MHz, and rj = sqrt(2 ∫ L df) / (2π f0). The reference is taken as
noiseless.

## Commands

| command | result |
|---|---|
| `liftick-model summary PARAMS` | bw_mhz, peaking_db, phase_margin_deg, rj_ps, rj_osc_ps, rj_pump_ps, rj_r1_ps, coldstart_us, relock_us, vctl_lock_min_v, vctl_lock_max_v, vctl_drift_min_v, vctl_drift_max_v, failed_references. The four rj lines are printed only where the file has noise rows |
| `liftick-model step PARAMS --band B --vctl V --phase S --cycles K --out CSV` | the loop alone from vctl V with the filter at rest, fb's first edge half a divided period in (later by whole reference periods where S exceeds that), the reference's first edge S ahead of it and the pump enabled 0.25 ns after it. The CSV holds `time_ns,difference_ps` for the K cycles whose reference edge comes at or after the enable. PARAMS may be a step file, which needs only the scalars but `latency`, `vmid` and `window`, the `pump` and `leak` rows, and band B |
| `liftick-model noise PARAMS --out CSV` | `offset_hz,total,osc,pump,r1` in dBc/Hz, closed loop, at the band nearest 32 times the reference at vmid and the table's vctl there, and rj_ps, rj_osc_ps, rj_pump_ps and rj_r1_ps on standard output. The file must have noise rows, and may hold only the lock band, without latency, window and drift tables (the noise bench's file) |
| `liftick-model gain PARAMS` | bw_mhz, peaking_db and phase_margin_deg of the linear loop at the band nearest 32 times the reference at vmid and the table's vctl there, as the summary gives them at the nominal reference. The file may hold only the lock band, without latency, window, drift tables and noise rows (the gain bench's file) |

Figures go to stdout as `name = value` and everything else to stderr. A parameter file that is
missing or breaks the format ends the program with a non-zero status. A run that does not lock is a
case, not an error, and gives a failing figure.

The noise rows (`osc_noise` and `pump_noise`, with `divider_noise` optional) come together or not at
all. Without them `summary` prints no jitter figure, and `noise` fails.

`summary` runs references over 304.7 to 320.3 MHz: a grid of 13, and every boundary between
neighbouring bands at vmid inside that range, on the boundary and 1.5 counts of the search's last
window either side of it. The divider restarts after a realign with its first edge `latency` after a
reference edge, so where the PFD's reset ends just before the next reference edge the PFD pairs that
edge with the first fb edge and the loop must slip almost a whole cycle. References whose period
lies from 1 ps under to 3 ps over `latency` plus `reset_pulse`, in steps of 0.25 ps, are run where
they fall inside the range. Where the search's residual is largest, on the point where its choice
flips between neighbours, two more references are run, one either side of it. That point is found by
bisection with the logic's own search, from 3 counts either side of the tables' boundary down to
1e-5 of a count. The bisection reads the band at the search's first lock flag. A reference where no
lock flag comes within 60 us is run as a case of its own, and the bisection stops there. Each
reference is a cold start through the logic's own band search (en to the lock flag), 4 us of
settling (vctl averaged over its last microsecond), and a 2 us loss of the reference with codes held
(the reference's return to the lock flag). A lock flag counts only where it holds through the 4 us
that follow it. One that drops is counted on stderr, and the run waits for the next.

| case | cold start | relock |
|---|---|---|
| no lock flag that holds within 60 us of en | 60 us | 20 us |
| no lock flag that holds within 20 us of the reference's return | as measured | 20 us |
| the logic searches again, or the band moves, through the relock | as measured | 20 us |

Every such reference is counted in `failed_references`, and so is one where a lock flag dropped
within its settling span though a later one held (its time is to the one that held), and one whose
drift run finds no lock that holds at its start temperature. The lock voltages are taken over the
references that hold lock, and over every reference's last vctl where none holds. Bandwidth, peaking
and phase margin come from the nominal reference's lock point, or from its band and last vctl where
it does not hold.

The drift runs search with the tables and vmid of the coldest `band_at` temperature, move the tables
to the hottest one in 200 steps over 20 us, and settle, and the same the other way round. The
`band_at` tables need only the codes that the search can leave near the target. A code without rows
at a temperature is taken as its table in `band` times the ratio of the nearest code that has them,
at each vctl of its rows. Where the loop cannot follow (lock drops, or the band changes), the drift
figure is the vctl that the held band needs at the end temperature on its table, or the end of the
search's bracket (-VDDA or 2 VDDA) where the table and its extension do not reach the target. Cold
start and relock are the worst over the references, and the lock and drift voltages their extremes.

## Against the transistors

The lock bench runs the model at every corner on a step file of its own: the band's curve, the
varactor and the divider's latency from its runs, and the pump, leakage, filter and reset pulse
from the parameter bench's runs. `step` starts from the settling run's start (the same band, vctl
and 300 ps), and its record is compared with the settling record cycle by cycle, with the model's
edges moved by half the square wave's 30 ps edge (row model_agreement). The model's +100 and
-100 ps steps over ten cycles predict the correction that row correction_sign asks of the whole
transistor loop.

| corner | largest gap | at | predicted correction | transistor loop |
|---|---|---|---|---|
| tt | 18.1 ps (6.0 %) | 510 ns | 49.8 ps | 48.6 ps |
| slow | 21.8 ps (7.3 %) | 14 ns | 53.5 ps | 57.3 ps |
| fast | 16.4 ps (5.5 %) | 689 ns | 39.7 ps | 33.2 ps |

Figures from the lock bench in the sign-off run (`.ci/run`, `signoff run signoff/liftick.toml`), with
R1 3.0 kohm and C1 234.8 pF. The step runs leave out the PFD's gain near lock (1.33 times Icp at tt
in the loop bench), since the event-driven loop does not read `pfd_gain`.

A development run of the lock bench at tt, with the earlier filter (5.1 kohm, 93.9 pF) and up and dn swapped at the pump's ports in the
settling and transistor runs, the step file staying on the unmodified blocks, failed both rows.
The settling record ran 2,947 ps from the model's (982 %), and the transistor loop's difference
grew from 225.6 to 260.8 ps, a correction of -35.2 ps against 36.0 ps predicted.

An earlier comparison on a hand-written case with the first filter and a 200 uA pump
(`tests/cases/model/settling_tt.params`, band 7 from vctl 0.9706 V) stayed within 18 ps of a
settling record over 936 cycles, and the tests hold five cycles of that record to 15 ps.

## What the model leaves out

- The linear part leaves out the PFD's sampling, the dividers' and PFD's delays, the charge of the
  reset pulse from unequal currents, and the change of Icp and Kvco over a transient. The
  event-driven run keeps all of these except the delays.
- The pump's current is taken at the start of each step, and a pulse moves vctl by a few mV.
- The time-domain runs are noiseless.
- The oscillator starts at full amplitude when bias_en rises, and the preset is ideal, with no
  release charge.
- The window is an ideal threshold on the up-down difference, and the logic is two-state with zero
  delay, so no synchroniser goes metastable.
- The drift moves the band tables and vmid only. The pump, leak and filter stay at the file's
  temperature.
- The oscillator's noise is taken as given in `osc_noise`, with no impulse sensitivity function of
  the model's own.
