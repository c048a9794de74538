# liftick_ctrl

`liftick_ctrl` starts the loop, searches the oscillator's band, watches lock and the reference, and
holds the register file. It runs on ref4 and fb4 (78.1 MHz each, of unrelated phase) and on pclk (up
to 50 MHz). Every flop has an asynchronous reset, which each domain releases on its own clock.

| module | clock | function |
|---|---|---|
| seq | ref4 | start-up sequence, search, release, tracking, the answer to a loss of lock |
| band_search | ref4 | 4-bit binary search of the band with the filter preset and the pump disabled |
| gray_count | fb4 | free-running Gray counts of fb4's rising and falling edges |
| lock_det | ref4 | lock after 32 clean ref4 cycles, loss of lock after 4 wide cycles in 32 |
| ref_loss | fb4 | reference loss, and the pump's enable on the first fb4 edge |
| relock | ref4 | realign for 2 ref4 cycles, then arm the pump |
| regs | pclk | CTRL, BAND, STATUS and the monitor's reserved addresses |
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
| | | 4 failed | r | 0 | the last search found no band within reach |
| | | 5 absent | r | 0 | the reference is lost now |
| | | 6 searching | r | 0 | a search is running |
| 3 | MON low | 7:0 | r | 0 | reserved for the frequency monitor, reads 0 |
| 4 | MON high | 7:0 | r | 0 | reserved for the frequency monitor, reads 0 |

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

A search that fails leaves bias_en high, preset high and dis high, with STATUS.failed set, until en
falls or CTRL.restart is written.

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

A window that spans a reference loss is discarded and the step is repeated. A search fails when it
ends on code 15 with a last count above 1036, or on code 0 with a count below 253 in an extra
128-cycle window at code 0. Either means that the target lies more than about one band step past
the outer band. A stopped fb4 counts nothing and fails at code 0.

## Loss of reference

A flop toggled by every ref4 rising edge is sampled on both edges of fb4. When three fb4 cycles pass
with no change, the reference is lost. Quiet cycles are counted only after the first change has come
through the synchronisers since reset. At once, from the fb4 domain, lock falls and dis rises. With
the two synchroniser stages this comes at most seven fb4 cycles after the last ref4 edge (71 to 76 ns
in the logic bench). The codes stay as they are, because ref4 stops with the reference.

On the return, the loss reaches the ref4 domain two ref4 edges later. The lock detector is cleared,
realign rises on the fourth ref4 edge for 2 ref4 cycles, dis falls on the first rising fb4 edge after
it, and lock rises again after 32 clean cycles. A reference loss never starts a new search. During a
search the window in progress is discarded instead.

## Loss of lock

Once lock is declared, 4 wide cycles within any 32 consecutive ref4 cycles are a loss of lock. It is
acted on 4 ref4 cycles later unless a reference loss arrives first, which cancels it. A loss of lock
sets STATUS.lock loss, lowers lock, and starts a new search from the top, with the filter preset.
With CTRL.hold or CTRL.manual set, the codes are kept instead and lock rises again after 32 clean
cycles.

An fb4 that stops for 8 ref4 cycles while tracking counts as a loss of lock, and lock is held low
for as long as it stays stopped. The new search then fails, because it counts no edges.

## Crossings

| from | to | signals | scheme |
|---|---|---|---|
| fb4 | ref4 | rising and falling Gray counts | two flops on each bit; one bit changes per edge |
| fb4 | ref4 | reference loss toggle | two flops; ref4 acknowledges with the toggle it has taken |
| ref4 | fb4 | the watched toggle, the acknowledgement | two flops on each edge of fb4, two flops |
| ref4 | fb4 | arm | held-value: it changes only while realign holds fb4 stopped |
| ref4, fb4 | pclk | status word, reference flags | two flops on each bit, and a word passed on after two equal samples |
| pclk | ref4 | CTRL and the manual code | two flops on each bit, and a word passed on after two equal samples |
| en | ref4 | enable | two flops |

lock and dis are gates of flops from ref4 and fb4, so that either domain can lower them when the other
is stopped.

## Verification

`make rtl` runs `verilator --lint-only -Wall` on rtl/ and the Icarus reset test in
`tests/rtl/reset_test.sv`, which fails on any unknown or floating output from the release of reset
on, with the clocks running, en toggled and bus accesses. `benches/logic.py` builds the Verilated
logic with the loop model and runs `model/logic_bench.cpp`. It prints `failures` and one
`case_NAME_failed` count for each case.
