# Liftick

Liftick is the 10 GHz transmit clock of a 20 Gb/s half-rate serializer on IHP SG13G2. It is an
integer-N charge-pump PLL that multiplies a 312.5 MHz reference by 32. The oscillator is a
cross-coupled npn13G2 pair on a 0.4 nH centre-tapped coil, tuned finely by a varactor of paralleled
npn13G2 base-collector junctions and coarsely by a 4-bit cap_cmim bank switched by sg13_lv_nmos.
The control logic searches the band, watches lock and the reference, and carries a frequency
monitor that firmware reads to confirm lock.

```
                     VDDA 1.5 V                                                   VDDD 1.2 V
 ref 312.5M ──┬──► pfd ──up/dn──► pump ──► lpf ──vctl──► vco_core ◄── coil (pi model)
 (VDDA CMOS)  │     ▲      │        ▲ dis    ▲ preset        │   ▲ band[3:0]
              │     │      └──► window ──wide──────────────────────────────────► logic
              │     │ fb                                      ▼
              │     └── tspc_div8 ◄── cml2cmos ◄── div2_cml ◄── div2_cml ◄── ce_buf
              │           ▲ realign     2.5 GHz     5 GHz        10 GHz       │
              │                                                  cml_outbuf ◄─┘──► clk_p, clk_n
              ├──► tspc_div4 ──► ref4 78.1 MHz ──────────────────────────────────► logic
       fb ────┴──► tspc_div4 ──► fb4  78.1 MHz ──────────────────────────────────► logic
 bias: one reference current, a fixed fraction of VDDA across an rppd resistor, mirrored to every block
```

## Design

| block | design |
|---|---|
| vco_core | cross-coupled npn13G2 pair (four emitters each) on a 0.4 nH coil with a Q of 10, NMOS mirror tail of 1.9 mA at code 0 rising to 3.1 mA at code 15 through legs switched by the band bits. Varactor of 624 npn13G2 base-collector junctions a side, bases AC-coupled to the tank through 4.2 pF and biased at 0.55 V cold falling to 0.23 V hot (a level shift mostly in rsil, whose resistance rises with temperature), which cancels the tank's drift to within 0.26 % from -40 to 125 C (benches/blocks/vco.py); 504 have their collectors on vctl and 120 on a bias of VDDA less two VBE that rises with temperature. Band bank of binary cap_cmim steps with series sg13_lv_nmos switches |
| ce_buf | AC-coupled common-emitter npn13G2 pair of two emitters a side, 2 mA tail at 0.5 um length, base reference one VBE plus 0.45 V so that the tail stays out of triode behind the tank's smallest swing (87 mV a side at slow) |
| cml_outbuf | npn13G2 pair of four emitters each, 76 ohm rppd loads, about 4.9 mA |
| div2_cml | master-slave latch of npn13G2 pairs over sg13_lv_nmos clock switches, 306 ohm rppd loads; 2.6 mA at 10 GHz, 1.6 mA at 5 GHz. Drawn (`layout/div2_cml.py`, 64.95 x 34.37 um, `doc/div2_cml.rst`), and simulated from its extraction in every bench |
| cml2cmos | NMOS pair into a self-biased inverter and two inverters, duty cycle 50 to 52 % |
| tspc_div8 | three TSPC divide-by-2 stages on VDDA; realign holds them statically in state 7 and restarts them on the first ref edge after it falls, fb rising on the 8th clock edge |
| tspc_div4 | TSPC divide-by-4 on VDDD with a two-inverter input, for ref4 and fb4 |
| pfd | two TSPC stages; the reset is the NOR of both stages through two kit inverters and a gate load, a pulse of 102, 135 and 188 ps at fast, tt and slow (pump_match bench) |
| pump | 400 uA current steering with doubled current and switch devices, a replica and a matching amplifier that set the down current equal to the up current, a rail-to-rail buffer holding the dump node at vctl, dis through lshift |
| lpf | R1 3.0 kohm rppd, C1 234.8 pF and C2 0.1 pF cap_cmim (with the varactor, C2 reads 2.26 to 2.90 pF on vctl from fast to slow), preset transmission gates on vctl and on the C1 node, driven at VDDA |
| bias | VDDA/2 forced across a 37.5 kohm rppd by an amplifier, mirrored by PMOS to 100 uA outputs (60 uA for the second divider); vmid at 0.4225 of VDDA from its own rppd divider (0.63 V at tt, the control window's frequency centre) through a buffer; start-up pull-down |
| window | up and dn each drive a long ramp (22.3 fF cap_cmim) and a short one, their current sinks' gates held by 2 pF against the pulses' kick; NAND latches compare the leading input's long ramp with the other input's short ramp, so that the gate delays cancel. The ramp current is trimmed by a replica ramp over one ref4 period (I = Ct x VDDA x fref) and holds through a reference loss. wide is sticky over a ref4 period and read on its falling edge |
| lshift | VDDD to VDDA cross-coupled level shifter |

The loop is sized from the measured oscillator gain at lock and the PFD and pump gain near lock
(1.270, 1.341 and 1.483 times Icp at fast, tt and slow in the gain bench), with the zero at 226 kHz
and the varactor's capacitance on vctl counted into C2. The phase margin at the nominal lock point is
77.95, 75.55 and 76.95 degrees at tt, slow and fast (row phase_margin, gain bench).

## Results

Every figure below is from the sign-off run of revision e9f6d51 (`.ci/run` on a clean clone with an
empty HOME on 8 cores; every figure that the run of de042ec also made is the same). Every block is simulated from its schematic except the
drawn divide-by-2, whose extraction (reduced as `doc/div2_cml.rst` describes) is simulated in every
bench that holds it: vco, vco_hot, divider, spur, loop, gain, noise and the lock bench's transistor
check. The PFD, pump, logic and monitor benches hold no divider. `make bench BENCH=NAME CORNER=CORNER` runs
one bench alone under `signoff sim`. Figures of the loop, gain and noise benches are model estimates
from block measurements of the same run; the lock bench's are transistor runs, with the model
alongside. Corners: tt (27 C, VDDA 1.5 V, VDDD 1.2 V), slow (ss, 125 C, 1.425 V, 1.14 V, passives
and HBTs at their worst case), fast (ff, -40 C, 1.575 V, 1.26 V, best case).

| row | bench | tt | slow | fast | limit |
|---|---|---|---|---|---|
| range_low | vco | 8.986 GHz | 8.537 GHz | 9.468 GHz | at most 9.75 GHz |
| range_high | vco | 10.770 GHz | 10.298 GHz | 11.265 GHz | at least 10.25 GHz |
| band_overlap | vco | 68.4 % | 85.2 % | 63.8 % | at least 20 % |
| reach_low | vco | 8.821 GHz | 8.344 GHz | 9.313 GHz | at least 8.0 GHz |
| reach_high | vco | 10.814 GHz | 10.334 GHz | 11.318 GHz | at most 12.0 GHz |
| vce_peak | vco | 1.262 V | 1.262 V | 1.464 V | at most 1.6 V |
| vce_hot | vco_hot, 125 C, VDDA 1.575 V, vctl at VDDA | 1.492 V | 1.455 V | 1.533 V | at most 1.6 V |
| band_order | vco_hot, codes out of order | 0 | 0 | 0 | 0 |
| clock_swing | vco | 808 mV | 562 mV | 997 mV | at least 400 mV |
| divide_ratio | divider, 8.0 and 12.0 GHz, tank's smallest swing | 32 | 32 | 32 | exactly 32 |
| div2_ratio | div2 (`signoff/div2_cml.toml`), 8.0 and 12.0 GHz, extracted | 2 | 2 | 2 | exactly 2 |
| static_phase_error | pump, 30 mismatch samples | -18.96 to 21.04 ps | -28.78 to 23.87 ps | -14.15 to 18.08 ps | within 100 ps |
| reset_pulse | pump_match | 134.1 to 136.5 ps | 186.3 to 189.6 ps (pending) | 100.7 to 102.6 ps | 100 to 150 ps |
| reference_spur | spur | -64.27 dBc | -59.94 dBc | -70.79 dBc | at most -40 dBc |
| lock_window | loop (the window bench's runs), worse order | 125.6 ps | 137.8 ps | 117.3 ps | 100 to 150 ps |
| window_recovery | loop (the window bench's runs) | 102.7 ns | 153.9 ns | 77.0 ns | at most 400 ns |
| bandwidth | loop (model), nominal reference | 3.15 MHz | 4.31 MHz | 2.07 MHz | 1.5 to 4.5 MHz |
| peaking | loop (model), nominal reference | 0.57 dB | 0.38 dB | 0.95 dB | at most 2 dB |
| phase_margin | gain (model on the lock band), nominal reference | 77.95 deg | 75.55 deg | 76.95 deg | at least 55 deg |
| jitter | noise (model) | | 0.71 ps | | at most 1.5 ps at slow |
| cold_start | loop (model and logic) | 15.83 us | 17.32 us | 15.58 us | at most 20 us |
| relock | loop (model and logic) | 1.06 us | 1.10 us | 1.20 us | at most 1.5 us |
| lock_point_min, max | loop (model), 304.7 to 320.3 MHz | 0.438 to 0.969 V | 0.421 to 0.955 V | 0.432 to 1.000 V | 0.35 to 1.15 V |
| lock_point_drift_min, max | loop (model), codes held across -40 to 125 C | 0.456 to 0.966 V | 0.359 to 0.974 V | 0.459 to 1.007 V | 0.3 to 1.2 V |
| lock_typical, lock_corners | lock, settling run | 912 clean cycles | 915 | 910 | at least 32 |
| settled | lock, settling run | 2.69 ps | 2.85 ps | 2.03 ps | at most 10 ps |
| model_agreement | lock, model against the settling run | 6.0 % | 7.4 % | 5.6 % | at most 20 % |
| correction_sign | lock, transistor check | 1 (48.9 ps against 51.3 ps) | 1 (57.9 against 55.4 ps) | 1 (33.4 against 39.7 ps) | 1 |
| power | lock, transistor check | 25.8 mW | | | at most 40 mW at tt |
| logic_bench | logic, on tt's measured parameters | 0 failures | | | 0 |
| monitor_locked | monitor (model and logic), farthest count from 2,048 in lock | 2,048 | | | 2,046 to 2,050 |
| monitor_flags | monitor, 0.5 % high and low, unlocked and with lock held | 0 missed | | | 0 |
| monitor_false_flags | monitor, lock, relock, en and reads across updates | 0 | | | 0 |
| setup_slack, hold_slack | flow, routed, worst of slow and fast with a 5 % derate | 2.182 ns, 0.0891 ns | | | at least 0 |
| route_violations, drc_violations | flow | 0, 0 | | | 0 |

The datasheet (`doc/datasheet.rst`) gives the IP's ports, registers and sequences, and every row of
the specification with its figure from the sign-off run of e9f6d51, or the reason it has none. The
logic routes to 2,633 cells and 50,123 um2 of standard cells, with a vectorless estimate of
4.18 mW at typical (flow bench).

The drawn divide-by-2's own sign-off (`signoff run signoff/div2_cml.toml`) passed: the kit's DRC
deck with no violation, LVS (24 devices after merging and 9 ports), the capacitance extraction, the
div2 row at every corner and the layout fault. The block is 64.95 x 34.37 um (2,232.3 um2) with
121.5 fF of wiring in the netlist that the benches simulate (161.2 fF in Magic's own, of which
about 49 fF hang on the resistor bodies). The div2 bench's output swings 588 and 420 mV at 8.0 and
12.0 GHz at tt, 423 and 330 mV at slow and 789 and 563 mV at fast.

The spec stage of `signoff/liftick.toml` ended OPEN after 1,326 s with 38 of 39 items passed; the
other is reset_pulse at slow, pending. The fault stage
caught all three faults in 131 s: band_bits_swapped on band_order (4 codes out of order at every
corner), filter_r1_decade on phase_margin (16.39, 13.51 and 19.87 degrees at tt, slow and fast,
with a bandwidth of 10.87, 10.55 and 11.31 MHz and peaking of 10.9, 12.6 and 9.2 dB) and
lock_through_reference_loss on logic_bench (4 failures). The layout fault hold_pair_uncrossed
failed LVS. The logic bench flags a reference loss 68.21 to 73.12 ns after the reference stops.
The reference spur is the worse of the two pump ends (vctl 0.3 and 1.2 V); the stretch rows read
0.71 ps of jitter and -59.94 dBc at slow. The noise bench gives 0.65 ps of the jitter from the
oscillator, 0.28 ps from the pump and 0.04 ps from R1, and the oscillator's L(1 MHz) as
-86.5 dBc/Hz at slow, a figure of merit of 162.6 dB (pending `oscillator_noise`). The loop bench's
failed_references is 0 at every corner. The static phase error's judged cycle at the 1.2 V end has
not fully settled, which reads about 0.24, 0.53 and 0.07 ps low at tt, slow and fast (a record of
eight cycles a group, `python3 benches/blocks/pump.py CORNER --record 8`).

The model's linear loop takes the oscillator's gain as the local slope of the tuning table, from
the parabolas through its nearest rows. With the extracted divider the nominal lock point at slow
moved to 0.4955 V, just under the table's 0.5 V row, where the segment's secant that the model
took before read 455 MHz/V and a bandwidth of 5.12 MHz; the local slope reads 392 MHz/V (see the
design failures). The bandwidth at slow, 4.31 MHz, is 4 % under its limit.

The lock bench splits the loop as the specification allows. The **settling run** has the PFD, pump,
filter and bias on transistors around a behavioural oscillator and divider chain fitted at the
corner (f(vctl) of the chosen band from five short oscillator runs, and the varactor's capacitance on
vctl), starts with the reference 300 ps ahead of fb, and runs 3 us; settled is the spread of the
up-down difference over the last 1.2 us. The model runs the same start from a parameter file that
the bench measures (pump currents, the filter's admittance fit, reset pulse, latency), and
model_agreement is the largest gap between the two corrections as a share of the step. The
**transistor check** runs the whole transistor loop twice for ten reference cycles from lock, with
steps of +100 and -100 ps, and judges the difference of the two error records against the model's
prediction: every fb period must hold 32 oscillator cycles, and the difference must shrink by at
least half of the predicted correction.

The loop bench measures every block at its corner (tuning tables at the corner for every code and
at -40 and 125 C for the codes that the search can leave, pump currents and leakage, the PFD and
pump gain near lock, the filter, the reset pulse, the window bench's runs, and the divider chain's
restart latency, driven at the lock point's frequency and tank swing) and runs the model on them.
The window bench's runs (its start, its bisection and its recovery after a 2 us loss) give the
model's threshold, and the loop bench prints their figures for the rows lock_window and
window_recovery, so that the rows and the model read one measurement. At slow and fast, whose
temperatures are drift extremes, the corner's own table serves as that extreme's. The gain bench
measures the lock band that the search finds at vmid with the filter, the capacitances on vctl and
the PFD's gain near lock, and gives the model's linear loop there (`liftick-model gain`). The noise
bench, at slow alone, measures the lock band that the search finds at vmid with the pump, the filter
and the PFD's gain near lock, adds the oscillator's and the pump's noise, and gives the jitter from
the model's noise run.

### Cost of the sign-off

CPU seconds (user and system) of each bench's runs in the sign-off run of revision e9f6d51 on
8 cores (`.ci/run` on a clean clone with an empty HOME), as each bench prints them (`cpu_s`, for the
logic and monitor benches `cpu_total_s` with their Verilator build; the flow bench's on three
threads). The pump bench's figure is the sum over its
30 samples. The fault stage reruns the bench of the row that a fault must fail, at every corner of
that row. A bench runs up to four of its independent ngspice runs at once, each on one thread.

| bench | tt | slow | fast | all corners |
|---|---|---|---|---|
| div2 (`signoff/div2_cml.toml`) | 136 | 137 | 162 | 435 |
| vco | 317 | 312 | 376 | 1,006 |
| vco_hot | 75 | 69 | 73 | 217 |
| divider | 187 | 180 | 229 | 596 |
| pump | 399 | 424 | 431 | 1,254 |
| pump_match | 31 | 31 | 29 | 91 |
| spur | 142 | 138 | 165 | 445 |
| loop, with the window bench's runs | 880 | 757 | 867 | 2,504 |
| gain | 75 | 76 | 80 | 231 |
| noise |  | 164 |  | 164 |
| lock | 1,111 | 1,036 | 1,184 | 3,330 |
| logic | 25 |  |  | 25 |
| monitor | 19 |  |  | 19 |
| flow | 421 |  |  | 421 |
| spec stage of `signoff/liftick.toml` | | | | 10,301 |
| fault band_bits_swapped (vco_hot) | 71 | 70 | 63 | 203 |
| fault filter_r1_decade (gain) | 71 | 72 | 74 | 217 |
| fault lock_through_reference_loss (logic) | 23 |  |  | 23 |
| builds, tests, tables, the layout, its DRC, LVS and layout fault, and the rest | | | | 170 |
| whole run | | | | 11,349 |

That run took 11,349 CPU-s (11,249 user, 100 system) and 1,636 s (27.3 minutes) of wall time, exit
0, SIGNOFF PASS for the divide-by-2 and SIGNOFF OPEN for the loop (38 of 39 spec items; its fault
stage caught all three faults in 131 s), within the 15,000 CPU-s that the sign-off may take with
the flow. The run of 5357e9c, the same design with the rising count decoded twice in the logic, took
12,803 CPU-s and 1,836 s on the same machine, and the run of de042ec, before the monitor and the
flow, 11,559 CPU-s and 1,669 s. The revision before the drawn divider (63d963b) took 13,269 CPU-s
and 1,944 s on this kind of machine and 21,039 CPU-s and 3,009 s on a slower one, so the CPU budget
stays pending (`cpu_budget`) until a slower machine's run is recorded. The divide-by-2's own
configuration costs 435 CPU-s of benches, of which about 85 % is the tank-swing search over every
band that each of its six runs repeats. Every bench's `minutes` is at least three times its longest
wall time in the runs of 5357e9c and e9f6d51 (loop 874 s against 60 minutes, lock 771 s against
90, flow 505 s against 30, noise 463 s against 60, vco 370 s against 30, spur 285 s against 40,
divider 268 s against 20, div2 67 s against 20).

The phase noise by source at slow, a model estimate from the slow corner's parameters
(`make phase-noise` after that run, 0.71 ps rms from 10 kHz to 100 MHz, as in the sign-off), the
tuning curves at tt and the lock transient at tt are below; `make plots` remakes all four in
`doc/`. Runs
outside signoff take the divide-by-2's reduced extraction too, once `make layout` has built it.

![tuning curves](doc/tuning_curves.png)

![lock transient](doc/lock_transient.png)

![phase noise at slow](doc/phase_noise.png)

![div2_cml layout](doc/div2_cml_layout.png)

The whole transistor loop stays a make target (`make whole`): at tt on revision e27f379 it counted 43
clean cycles in 260 ns from a 300 ps step without settling, in 1,601 s of CPU, and the model from
the same start stayed within 18.9 % of the step (`doc/whole.rst`). Every row that is not met, and every part not built, stands in `signoff/pending`
with its reason.

## Commands

Both commands set up what they need on a fresh machine with the tools below.

| command | what it does |
|---|---|
| `make lock` | the main job: the lock bench at typical (the settling run and the whole transistor loop's ten-cycle check), its figures, and the lock transient plot in `build/lock_transient.png`. It runs the bench's own command, so it fails only when the bench does; `make bench BENCH=lock` runs it under `signoff sim` with its rows judged |
| `make check` | the tests: builds the measurement program and its tests, regenerates the sizing tables, draws and extracts the divide-by-2, runs `signoff run signoff/div2_cml.toml` and `signoff run signoff/liftick.toml`, and prints `signoff/pending` |

Other targets: `make layout` (the divide-by-2's GDS, extraction and reduced netlist in `build/layout/`),
`make layout-plot` (`doc/div2_cml_layout.png`), `make tables` (rewrites the committed sizing tables), `make bench BENCH=vco CORNER=slow`
(one bench at one corner), `make loop` (the loop bench at typical), `make window CORNER=slow` (the
window bench alone), `make noise` (the noise bench at slow), `make params` (the typical
corner's measured parameters for the logic bench), `make phase-noise` (the phase-noise plot at slow, in `build/`),
`make rtl` (lint and the reset test), `make logic` (the logic bench), `make monitor` (the frequency
monitor's bench), `make flow` (the logic through the stock OpenROAD flow into `build/flow/`), `make
model-test`, `make crossings` (the shortest benches at the crossings the corners do not pair,
outside CI), `make plots` (the committed plots in `doc/`: tuning curves, lock transient, phase
noise at slow and the layout picture), `make whole` (the whole transistor loop for 260 ns at typical) and `make
behavioural` (the loop with every block behavioural, for development only).

## Tools

The project needs ngspice, g++, make, Verilator, Icarus Verilog, python3 (standard library only), gnuplot (installed by
`scripts/setup` where missing), KLayout, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`
(platform ihp-sg13g2) and yosys with its SystemVerilog reader, the IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, the sign-off
command, which judges every row of the specification against the project's benches and checks the
drawn divide-by-2 with the kit's DRC deck, Magic and Netgen. Only a run
whose last line is SIGNOFF PASS is signed off. Until then `signoff/pending` lists every row and part
that is not met or not built, with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a leaf block |
| `models/` | the coil's pi model |
| `layout/` | the divide-by-2's KLayout script, the reduction of its extraction and the layout picture's script, with the reduction's tests in `tests/layout/` |
| `top/` | `pll_top`, the leaves wired with estimated wire loads between them |
| `benches/` | the bench commands (`vco` and `vco_hot`, `divider`, `pump`, `pump_match`, `spur`, `loop`, `gain` and `noise` in `pll.py`, `lock`, `logic`, `monitor`, `flow`, and `window`, whose runs the loop bench makes in sign-off), the block measurements they share (`tuning`, `dc`, `admittance`, `reset`, `restart`, assembled by `parameters`), the behavioural blocks and the plots |
| `rtl/` | `liftick_ctrl`, the control logic with the frequency monitor, in SystemVerilog, with its reset test in `tests/rtl/` |
| `flow/` | the logic's configuration, constraints and script for the stock OpenROAD flow |
| `model/` | the loop model around the Verilated logic, with its tests in `tests/model/` |
| `benches/blocks/` | development scripts and decks of single blocks, each with the corner on the command line (`deck.py CORNER DECK` for the plain decks) |
| `tables/` | gm/ID, npn13G2 and delay tables, and their generator |
| `tools/measure/` | `liftick-measure`, the measurement program, with its tests in `tests/measure/` |
| `signoff/` | the sign-off configurations (the loop's, and the drawn divide-by-2's of kind analog), the locked limits and the pending list |
| `doc/` | the datasheet, design review, design failures, the drawn divide-by-2, plots |
