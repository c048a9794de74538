# Liftick

Liftick is the 10 GHz transmit clock of a 20 Gb/s half-rate serializer on IHP SG13G2. It is an
integer-N charge-pump PLL that multiplies a 312.5 MHz reference by 32. The oscillator is a
cross-coupled npn13G2 pair on a 0.4 nH centre-tapped coil, tuned finely by a varactor of paralleled
npn13G2 base-collector junctions and coarsely by a 4-bit cap_cmim bank switched by sg13_lv_nmos.
A frequency monitor, read by firmware to confirm lock, follows with the control logic.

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
| vco_core | cross-coupled npn13G2 pair (four emitters each) on a 0.4 nH coil with a Q of 10, NMOS mirror tail of 1.9 mA at code 0 rising to 3.1 mA at code 15 through legs switched by the band bits. Varactor of 624 npn13G2 base-collector junctions a side, bases AC-coupled to the tank through 4.2 pF and biased at 0.40 V cold falling to 0.22 V hot; 464 have their collectors on vctl and 160 on a bias of VDDA less two VBE that rises with temperature, which takes up part of the tank's drift. Band bank of binary cap_cmim steps with series sg13_lv_nmos switches |
| ce_buf | AC-coupled common-emitter npn13G2 pair of two emitters a side, 2 mA tail at 0.5 um length, base reference one VBE plus 0.45 V so that the tail stays out of triode behind the tank's smallest swing (87 mV a side at slow) |
| cml_outbuf | npn13G2 pair of four emitters each, 76 ohm rppd loads, about 4.9 mA |
| div2_cml | master-slave latch of npn13G2 pairs over sg13_lv_nmos clock switches, 306 ohm rppd loads; 2.6 mA at 10 GHz, 1.6 mA at 5 GHz |
| cml2cmos | NMOS pair into a self-biased inverter and two inverters, duty cycle 50 to 52 % |
| tspc_div8 | three TSPC divide-by-2 stages on VDDA; realign holds them statically in state 7 and restarts them on the first ref edge after it falls, fb rising on the 8th clock edge |
| tspc_div4 | TSPC divide-by-4 on VDDD with a two-inverter input, for ref4 and fb4 |
| pfd | two TSPC stages; the reset fires when a PTAT current (delta VBE of one and eight emitters over rppd) charges a node up to one VBE, so that the reset pulse holds 124 to 132 ps over the corners |
| pump | 400 uA current steering with doubled current and switch devices, a replica and a matching amplifier that set the down current equal to the up current, a rail-to-rail buffer holding the dump node at vctl, dis through lshift |
| lpf | R1 5.1 kohm rppd, C1 93.9 pF and C2 0.1 pF cap_cmim (the varactor adds about 2.7 pF on vctl), preset transmission gates on vctl and on the C1 node, driven at VDDA |
| bias | VDDA/2 forced across a 37.5 kohm rppd by an amplifier, mirrored by PMOS to 100 uA outputs (60 uA for the second divider); vmid at 0.4225 of VDDA from its own rppd divider (0.63 V at tt, the control window's frequency centre) through a buffer; start-up pull-down |
| window | up and dn each drive a long ramp (27 fF cap_cmim) and a short one; NAND latches compare the leading input's long ramp with the other input's short ramp, so that the gate delays cancel. The ramp current is trimmed by a replica ramp over one ref4 period (I = Ct x VDDA x fref) and holds through a reference loss. wide is sticky over a ref4 period and read on its falling edge |
| lshift | VDDD to VDDA cross-coupled level shifter |

The loop is sized from the measured oscillator gain at lock (about 205 MHz/V at tt): crossover near
2 MHz, zero at a sixth of it, third pole at 5.7 times the crossover with the varactor on vctl.

## Results

Every figure below is from the schematic (no block is drawn yet), made by the bench named beside it
under `signoff run signoff/liftick.toml` at each corner; `make bench BENCH=NAME CORNER=CORNER` runs
one of them alone. Corners: tt (27 C, VDDA 1.5 V, VDDD 1.2 V), slow (ss, 125 C, 1.425 V, 1.14 V,
passives and HBTs at their worst case), fast (ff, -40 C, 1.575 V, 1.26 V, best case).

| row | bench | tt | slow | fast | limit |
|---|---|---|---|---|---|
| range_low | vco | 9.091 GHz | 8.613 GHz | 9.600 GHz | at most 9.75 GHz |
| range_high | vco | 10.922 GHz | 10.414 GHz | 11.448 GHz | at least 10.25 GHz |
| band_overlap | vco | 50.2 % | 78.6 % | 38.8 % | at least 20 % |
| reach_low | vco | 8.994 GHz | 8.483 GHz | 9.511 GHz | at least 8.0 GHz |
| reach_high | vco | 10.970 GHz | 10.454 GHz | 11.504 GHz | at most 12.0 GHz |
| vce_peak | vco | 1.525 V | 1.478 V | 1.577 V | at most 1.6 V |
| clock_swing | vco | 784 mV | 529 mV | 968 mV | at least 400 mV |
| divide_ratio | divider, 8.0 and 12.0 GHz | 32 | 32 | 32 | exactly 32 |
| lock_typical | lock, settling run | 905 clean cycles | | | at least 32 at tt |
| lock_corners | lock, settling run | 905 | 913 | 903 | at least 32 |
| settled | lock, settling run | 1.16 ps | 1.61 ps | 0.14 ps | at most 10 ps |
| correction_sign | lock, transistor check | 1 | 0 (pending) | 1 | 1 |
| power | lock, transistor check | 24.96 mW | | | at most 40 mW at tt |

A whole transistor loop that settles would take far over 30 minutes a corner (34 to 43 minutes of
CPU for only 260 ns), so the lock bench uses the split that the specification allows, and each lock
figure above names its run:

- The **settling run** has the PFD, pump, filter and bias on transistors around a behavioural
  oscillator and divider chain fitted at the corner: f(vctl) of the chosen band from five short
  oscillator runs, and the varactor's capacitance on vctl (2.72 pF at tt) from the charge that a
  50 mV step of vctl draws with the tank running. It starts at the vctl that puts the band at
  10 GHz, with the reference 300 ps ahead of fb, and runs 3 us. The window is left out of it,
  with an estimated 9 fF of its input gates on up and dn, because nothing in the run reads wide
  and its kit flip-flops took two thirds of the CPU time (a run at tt with the window agreed
  within 4.8 ps). Clean cycles need one fb edge, both up and dn pulses and a difference under
  150 ps; settled is the spread of the difference over the last 1.2 us.
- The **transistor check** runs the whole transistor loop twice for ten reference cycles from the
  same start in lock, with phase steps of +100 and -100 ps, after a first run that measures the
  divider's restart latency at the corner (3.15 ns at tt). Every fb period must hold 32 oscillator
  cycles, and the difference of the two error records must shrink by at least half of what the
  settling loop predicts over the same ten cycles, since the model that should predict it is not
  built yet. At tt it shrinks from 220.4 to 204.1 ps (16.3 ps against 21.6 ps predicted), at fast
  by 14.7 ps against 18.0 ps. Power is the mean of both supplies over the last five cycles.

At slow the settling run locks, but its dividers are behavioural. On transistors the divider chain
drops edges behind the tank's own swing at slow (63 to 65 oscillator cycles in each fb period, the
first fb edge 7.9 ns after the restart), so the whole transistor loop does not lock at slow and
correction_sign stands in `signoff/pending`. The divider bench still counts 32 there because it
drives ce_buf harder than the tank does.

The lock bench took 1,241 s of CPU at tt, 1,102 s at slow and 1,381 s at fast (`signoff sim
signoff/liftick.toml lock --corner CORNER`, one core each). `.ci/run` on a clean clone with an
empty HOME (`make check`, every bench at every corner and the band-bit fault) took 1,698 s of wall
time on 8 cores and ended SIGNOFF OPEN. The whole transistor loop stays a make
target (`make whole`), last recorded at 49 clean cycles after 260 ns at tt in 2,048 s of CPU.

The oscillator's gain over the control window runs from 157 MHz/V (band 15) to 258 MHz/V (band 0)
at tt. Every other row of the specification is not built yet and stands in `signoff/pending` with
its reason.

![tuning curves](doc/tuning_curves.png)

![lock transient](doc/lock_transient.png)

## Commands

Both commands set up what they need on a fresh machine with the tools below.

| command | what it does |
|---|---|
| `make lock` | the main job: the lock bench at typical (the settling run and the whole transistor loop's ten-cycle check), its figures, and `doc/lock_transient.png`. It runs the bench's own command, so it fails only when the bench does; `make bench BENCH=lock` runs it under `signoff sim` with its rows judged, where model_agreement is still not measured |
| `make check` | the tests: builds the measurement program and its tests, regenerates the sizing tables, runs `signoff run signoff/liftick.toml`, and prints `signoff/pending` |

Other targets: `make tables` (rewrites the committed sizing tables), `make bench BENCH=vco CORNER=slow`
(one bench at one corner), `make plots` (the tuning curves), `make whole` (the whole transistor loop for
260 ns at typical, about 35 minutes of CPU), `make behavioural` (the loop with every block behavioural,
for development only).

## Tools

The project needs ngspice, g++, make, python3 (standard library only), gnuplot (installed by
`scripts/setup` where missing), the IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, the sign-off
command, which judges every row of the specification against the project's benches. Only a run
whose last line is SIGNOFF PASS is signed off. Until then `signoff/pending` lists every row and part
that is not met or not built, with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a leaf block |
| `models/` | the coil's pi model |
| `top/` | `pll_top`, the leaves wired with estimated wire loads |
| `benches/` | the bench commands (`vco`, `divider`, `lock`), the behavioural blocks and the plots |
| `benches/blocks/` | development decks of single blocks |
| `tables/` | gm/ID, npn13G2 and delay tables, and their generator |
| `tools/measure/` | `liftick-measure`, the measurement program, with its tests in `tests/measure/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, plots |
