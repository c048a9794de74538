# liftick_ctrl

`liftick_ctrl` starts the loop, searches the oscillator's band, watches lock and the reference, and
holds the register file. It runs on ref4 and fb4 (78.1 MHz each, of unrelated phase) and on pclk (up
to 50 MHz). Every flop has an asynchronous reset, which each domain releases on its own clock.

| module | clock | function |
|---|---|---|
| seq | ref4 | start-up sequence, search, release, tracking, the lock time-out, the answer to a loss of lock |
| band_search | ref4 | 4-bit binary search of the band with the filter preset and the pump disabled |
| gray_count | fb4 | free-running Gray counts of fb4's rising and falling edges |
| lock_det | ref4 | lock after 32 clean ref4 cycles, loss of lock after 4 wide cycles in 32 |
| ref_loss | fb4 | reference loss and its handshake to ref4, and the pump's enable on the first fb4 edge |
| relock | ref4 | realign for 2 ref4 cycles, then arm the pump |
| freq_mon | ref4 | fb4's rising edges over 2,048 ref4 cycles, its error flag and valid bit |
| regs | pclk | CTRL, BAND, STATUS and MON |
| synchroniser, word_synchroniser | any | two-flop synchroniser, and a word passed on after two equal samples |

## Registers

The bus is an APB subset with no wait states. Read data is taken in the setup phase. STATUS and
BAND follow the logic through synchronisers, four pclk cycles behind it.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0 | CTRL | 0 manual | rw | 0 | use BAND's manual code and skip the search |
| | | 1 hold | rw | 0 | keep the codes after a loss of lock, without a new search |
| | | 2 restart | w | 0 | writing 1 starts a new search (or applies the manual code); reads 0 |
| 1 | BAND | 3:0 code | r | 8 | band code on b0 to b3 |
| | | 7:4 manual | rw | 8 | code used when CTRL.manual is set |
| 2 | STATUS | 0 lock | r | 0 | lock flag, as on the pin |
| | | 1 lock loss | r, w1c | 0 | a loss of lock or an fb4 stall since the last clear |
| | | 2 reference loss | r, w1c | 0 | a reference loss since the last clear |
| | | 3 done | r | 0 | the last search ended on a band |
| | | 4 failed | r | 0 | the last search found no band within reach, or two searches in a row led to no lock |
| | | 5 absent | r | 0 | the reference is lost now |
| | | 6 searching | r | 0 | a search is running |
| 3 | MON low | 7:0 count | r | 0 | the monitor's count, bits 7:0; a read takes a snapshot of the whole word |
| 4 | MON high | 3:0 count | r | 0 | the count's bits 11:8, from the snapshot |
| | | 6 error | r | 0 | the count is 6 or more from 2,048, from the snapshot |
| | | 7 valid | r | 0 | the count comes from a whole window in which nothing discarded it, from the snapshot |

Bits not listed read 0 and ignore writes, and so do the other addresses.

## Start-up

After reset, or when en rises, the outputs are bias_en low, preset high, dis high, realign low,
band 8 and lock low. The sequence then runs as follows.

1. bias_en rises, and the oscillator is given 80 ref4 cycles (1.02 us) to start.
2. The band search runs with preset high and dis high.
3. preset falls, and 5 ref4 cycles later realign rises for 2 ref4 cycles. The divider restarts on
   the first ref edge after realign falls.
4. dis falls on the first rising fb4 edge after realign falls, because the pump's enable flops leave
   reset as realign falls, while the divider still holds fb4.
5. lock rises after 32 consecutive ref4 cycles with wide low.

A search that ends on a band arms a lock time-out of 625 ref4 cycles (8.0 us at 312.5 MHz) from its
release. If lock has not risen when it runs out, preset rises and the search runs again. A second
miss in a row ends the sequence as a failed search does, with STATUS.failed set and STATUS.done
clear. The time-out is more than twice the slowest
good acquisition (about 3.6 us from release to lock at slow, 1.86 us at most at tt in the logic
bench), so it serves only a search that a disturbed reference has misled. A reference loss restarts
the time-out on its return, and lock disarms it. It does not apply to a manual code.

A search that fails leaves bias_en high, preset high and dis high, with STATUS.failed set, until en
falls or CTRL.restart is written.

en low returns every state, the band and the search's results to their reset values, three ref4
cycles after it falls (two synchroniser stages and the sequencer's flop). STATUS then reads done,
failed and searching low.

## Band search

Each step sets a code, waits 16 ref4 cycles, and counts both edges of fb4 over a window of ref4
cycles: 128 for steps 1 to 3 and 512 for step 4. The count reads 2 x window at the target. The
oscillator's frequency falls as the code rises, by a band step of about 1.1 % at tt.

| step | window | the trial code keeps its bit when the count is |
|---|---|---|
| 1 to 3 | 128 | at least 256 |
| 4 | 512 | at least 1019 (half a band step below the target) |

A short window reads one count in 256, a third of a band step, so steps 1 to 3 can end one band low
near the boundary that they decide, but never high and never two bands off. Step 4 then moves the
code one band up when its count exceeds 1029 (half a band step above the target). The search ends on
the band whose frequency at the preset voltage is nearest the target, within one count of the last
window (0.1 %). It takes 976 ref4 cycles (12.5 us), or 1,124 (14.4 us) when it ends at code 0.

A window that spans a reference loss is discarded and the step is repeated from its settling wait,
and so is a window in which one ref4 cycle holds 4 or more fb4 edges. Within the search's reach fb4
runs at under 1.5 times ref4, so a clean cycle holds at most 3, and a cycle stretched by missing
reference edges (a gap in the reference too short to be a loss) is seen when it lasts two fb4 periods
or more. A gap of 17 ns or more is therefore always seen. A shorter gap can pass, and moves the
window's count by less than 2.3 (a 10 ns gap by about 1.6). A search fails when it
ends on code 15 with a last count above 1036, or on code 0 with a count below 253 in an extra
128-cycle window at code 0. Either means that the target lies more than about one band step past
the outer band. A stopped fb4 counts nothing and fails at code 0.

## Loss of reference

A flop toggled by every ref4 rising edge is sampled on both edges of fb4, each through two flops and
a compare flop. The third fb4 cycle in a row with no change is a reference loss. Quiet cycles are
counted only after the first change has come through the synchronisers since reset. The last ref4
edge's change clears the quiet count when it comes through on the rising fb4 edge path, or through
the falling one, whichever takes it later, and three quiet cycles follow. With fb4 and ref4 at one
frequency the loss is therefore flagged on the sixth or the seventh rising fb4 edge after the last
ref4 edge, as fb4's phase falls: 74.6 or 84.3 ns after it, both seen in the logic bench on two
parameter files of tt. At once, from the fb4 domain, lock falls and dis rises. In the logic bench,
whose reference stops 1.6 and 6.4 ns after a ref4 rising edge, that is 68.21 to 73.12 ns after the
stop. The codes stay as they are, because ref4 stops with the reference.

The loss crosses to ref4 as a toggle, which ref4 acknowledges by returning the toggle it has taken.
A detection made while the last toggle is unacknowledged is queued and sent with the acknowledge,
never toggled at once. A reference that stutters (one ref4 edge between two detections) therefore
sends two losses, one after the other, and never two toggles that cancel. lock stays low until every
loss has been acknowledged.

On the return, the loss reaches the ref4 domain two ref4 edges later. The lock detector is cleared,
realign rises on the fourth ref4 edge for 2 ref4 cycles, dis falls on the first rising fb4 edge after
it, and lock rises again after 32 clean cycles. A queued loss repeats the realign when it arrives.
In the logic bench a 2 us loss relocks 0.66 to 0.68 us after the return, and a stuttering one 0.73
to 0.74 us after it where its lone edge comes during or after the detection. Where the lone edge
comes before the detection (40 ns after the stop) it reaches the PFD while the pump still runs, and
the relock takes 0.78 us. A reference loss never starts a new search. During a search the window in progress is
discarded instead.

## Loss of lock

Once lock is declared, 4 wide cycles within any 32 consecutive ref4 cycles are a loss of lock. It is
acted on 4 ref4 cycles later unless a reference loss arrives first, which cancels it. A loss of lock
sets STATUS.lock loss, lowers lock, and starts a new search from the top, with the filter preset.
With CTRL.hold or CTRL.manual set, the codes are kept instead and lock rises again after 32 clean
cycles.

An fb4 that stops for 8 ref4 cycles while tracking counts as a loss of lock, and lock is held low
for as long as it stays stopped. The new search then fails, because it counts no edges.

## Frequency monitor

The monitor counts fb4's rising edges over windows of 2,048 ref4 cycles, from the Gray count that
the search reads. In lock the count is 2,048, and a frequency error of 0.5 % moves it by 10.24; a
count 6 or more from 2,048 sets error. Windows run back to back from reset, also while unlocked, so
that a loop that never declares lock still shows its frequency, and a window restarts when lock is
declared. A window is discarded when any of its ref4 cycles sees a loss of lock or of the reference,
the sequencer out of tracking (start, search, release, a failed search, en low) or the relock's
realign. valid falls at once on any of these and on the declaration of lock, and rises at the end
of the next window that was not discarded, with the new count and error. The count of the last such
window stays readable with valid low.

A reference loss stops ref4, so the monitor sees it only on the return. Until then MON reads valid
low because STATUS.absent is high, and the register file holds valid low from absent until the
monitor's own valid has been seen low, since the return's clear can come through after absent has
fallen.

Reading MON low takes a snapshot of the whole word in the same access, and MON high returns the
snapshot, so that a read of the two bytes across an update never mixes two words (2,047 and 2,048
would read 1,792 or 2,303). Read MON low first. A new word reaches MON about 200 ns after its window
ends (two synchroniser stages and two equal samples at pclk). Counts over 4,095 wrap; within the
search's reach fb4 runs at under 1.5 times ref4, at most 3,072 a window.

## Crossings

| from | to | signals | scheme |
|---|---|---|---|
| fb4 | ref4 | rising and falling Gray counts | two flops on each bit; one bit changes per edge |
| fb4 | ref4 | reference loss toggle | two flops; ref4 acknowledges with the toggle it has taken, and a detection waits for that acknowledge |
| ref4 | fb4 | the watched toggle, the acknowledgement | two flops on each edge of fb4, two flops |
| ref4 | fb4 | arm | held-value: it changes only while realign holds fb4 stopped |
| ref4, fb4 | pclk | status word, reference flags, monitor word | two flops on each bit, and a word passed on after two equal samples |
| pclk | ref4 | CTRL and the manual code | two flops on each bit, and a word passed on after two equal samples |
| en | ref4 | enable | two flops |

lock and dis are gates of flops from ref4 and fb4, so that either domain can lower them when the other
is stopped.

## Verification

`make rtl` runs `verilator --lint-only -Wall` on rtl/ and the Icarus reset test in
`tests/rtl/reset_test.sv`, which fails on any unknown or floating output from the release of reset
on, with the clocks running, en toggled and bus accesses. `benches/logic.py` builds the Verilated
logic with the loop model and runs `model/logic_bench.cpp` on the typical corner's parameters. It
prints `failures`, one `case_NAME_failed` count for each case, and the cold start, acquisition,
relock and loss detection times that the cases measure.

| case | stimulus | passes when |
|---|---|---|
| cold_start | a grid over 304.7 to 320.3 MHz and references around every band boundary | lock within 20 us on the nearest band, in sequence |
| search_failed | targets two band steps past either outer band | STATUS.failed, no lock, pump off |
| relock, relock_after_wide | a 2 us reference loss while locked, also with a loss of lock pending | lock and pump off within 89.6 ns, codes held, relock |
| stutter, stutter_hold | the reference stops, one ref4 edge passes 40 to 90 ns after the stop in 5 ns steps, then a 2 us loss; without and with CTRL.hold | relock within 1.5 us of the return, codes held, lock never high with the pump off |
| loss_mid_search, loss_at_window_end | reference losses inside and at the end of search windows | the search ends on the undisturbed band |
| loss_of_lock | a 1.2 ns phase step, and a reference that moves by five bands | a new search (or none, with hold) and lock |
| fb4_stopped | fb4 stops while locked | lock falls, the search fails (or none, with hold) |
| enable, enable_mid_search | en low while locked, and 3, 7 and 12 us into a search | outputs and band at reset values, STATUS clear, then a new search to the same band |
| search_gaps | gaps of 10, 25 and 40 ns in the middle of each search window at 308.2, 312.5 and 316.4 MHz | lock on a band that unbroken searches from 8 oscillator phases find, and the window counted again for 25 and 40 ns |
| lock_timeout | wide in one ref4 period of every 20 after the release | a second search one time-out after the release, FAILED one time-out after the second, then lock after CTRL.restart and STATUS clear with en low |
| register_read | BAND and STATUS read through a search, writes, MON | every value read was held, in order; MON high reads 0 during the search |
| lock_count, wide_position_N | wide periods at every position of the reference cycle | lock and loss of lock counted as specified |

`benches/monitor.py` builds the same logic and model with `model/monitor_bench.cpp` and runs the
monitor's cases on the same parameters. MON is read as firmware reads it, low byte first, once a
microsecond or back to back. A reading counts as a flag when it is valid and its error bit is set or
its count is 6 or more from 2,048; equal flagged readings in a row count as one. It prints
`failures`, one `case_NAME_failed` count for each case, `count_locked` (the valid count in lock
farthest from 2,048, with `count_locked_min` and `count_locked_max`), `flags_missed` (error cases
not flagged within three windows) and `false_flags` (flagged windows in every case that has no
error).

| case | stimulus | passes when |
|---|---|---|
| locked_low, locked_nominal, locked_high | a cold start at 304.7, 312.5 and 320.3 MHz, then three windows in lock | valid first one window after lock, counts 2,046 to 2,050, no flag |
| relock, relock_late | a 2 us reference loss 0.4 of the way into a window, and 20 ref4 cycles before its end, where the window ends after the return and before lock; MON read back to back through the relock | valid low through the loss, valid again one window after the relock, no flag |
| enable | en low while valid, then a cold start | valid low with en low, valid again one window after lock, no flag |
| error_high, error_low | the pump opened in lock with CTRL.hold and the reference moved so that fb4 runs 0.5 % fast or slow | flagged within three windows, at a count within 1.5 of 2,058.2 or 2,037.8 |
| error_high_locked, error_low_locked | the same with wide held low, so that lock stays declared | flagged within three windows with lock high |
| read_across_update | fb4 at 2,047.5/2,048 of ref4 with the pump open and wide held low, so that windows count 2,047 and 2,048 in turn; MON read back to back over eight windows | every reading a valid 2,047 or 2,048, and at least six updates read |
