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
| vco_core | cross-coupled npn13G2 pair (four emitters each) on a 0.4 nH coil with a Q of 10, NMOS mirror tail of 1.9 mA at code 0 rising to 3.1 mA at code 15 through legs switched by the band bits. Varactor of 624 npn13G2 base-collector junctions a side, collectors on vctl, bases AC-coupled to the tank through 4.25 pF and biased by a VBE multiplier that falls with temperature. Band bank of 37, 74, 147 and 294 fF cap_cmim with series sg13_lv_nmos switches |
| ce_buf | AC-coupled common-emitter npn13G2 pair, 2 mA |
| cml_outbuf | npn13G2 pair of four emitters each, 76 ohm rppd loads, about 4.9 mA |
| div2_cml | master-slave latch of npn13G2 pairs over sg13_lv_nmos clock switches, rppd replica tails; 2.8 mA at 10 GHz, 1.8 mA at 5 GHz |
| cml2cmos | NMOS pair into a self-biased inverter and two inverters, duty cycle 50 to 52 % |
| tspc_div8 | three TSPC divide-by-2 stages on VDDA; realign holds them statically in state 7 and restarts them on the first ref edge after it falls, fb rising on the 8th clock edge |
| tspc_div4 | TSPC divide-by-4 on VDDD with a two-inverter input, for ref4 and fb4 |
| pfd | two TSPC stages with a NOR reset and an inverter delay, reset pulse of 140 ps at tt |
| pump | 200 uA current steering with a replica and a matching amplifier that set the down current equal to the up current, a rail-to-rail buffer holding the dump node at vctl, dis through lshift |
| lpf | R1 9.8 kohm rppd, C1 49.2 pF and C2 1.0 pF cap_cmim (the varactor adds 3.1 pF on vctl), preset transmission gates on vctl and on the C1 node, driven at VDDA |
| bias | VDDA/2 forced across a 37.5 kohm rppd by an amplifier, mirrored by PMOS to 100 uA outputs (60 uA for the second divider), vmid buffer, start-up pull-down |
| window | a bias current into cap_cmim sensed by a kit inverter sets the delay, kit flip-flops sample both orders, a sticky flag is read on ref4's falling edge |
| lshift | VDDD to VDDA cross-coupled level shifter |

The loop is sized from the measured oscillator gain at lock (about 205 MHz/V at tt): crossover near
2 MHz, zero at a sixth of it.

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
| lock_typical | lock | 49 clean cycles | | | at least 32 at tt |
| lock_corners | lock | 49 | 0 (pending) | 28 (pending) | at least 32 |
| power | lock | 24.9 mW | | | at most 40 mW at tt |

The lock bench finds the band by short oscillator runs of its own (band 7 at tt, with vctl preset to
0.987 V), starts the whole transistor loop from its operating point with the pump held off until
the divider's first edge after the restart, and runs 260 ns. At tt the first phase error is
+305 ps, it falls under 150 ps after about 100 ns, and the run ends at -88 ps. The correction is
slower than the loop design predicts, which the pump bench must explain. The run took 2,048 s of
CPU at tt (1,859 s at slow and 2,566 s at fast), over the 30 minutes a corner, and the split run
that the specification allows in that case is not built yet. `make check` took 2,975 s of wall time
on 8 cores, against an aim of 30 minutes. At slow the loop does not lock (its feedback runs at half
the reference rate) and at fast it had not held 32 clean cycles by the end of the run. These items
stand in `signoff/pending`.

The oscillator's gain over the control window runs from 157 MHz/V (band 15) to 258 MHz/V (band 0)
at tt. Every other row of the specification is not built yet and stands in `signoff/pending` with
its reason.

![tuning curves](doc/tuning_curves.png)

![lock transient](doc/lock_transient.png)

## Commands

Both commands set up what they need on a fresh machine with the tools below.

| command | what it does |
|---|---|
| `make lock` | the main job: the whole transistor loop at typical, its figures, and `doc/lock_transient.png` |
| `make check` | the tests: builds the measurement program and its tests, regenerates the sizing tables, runs `signoff run signoff/liftick.toml`, and prints `signoff/pending` |

Other targets: `make tables` (rewrites the committed sizing tables), `make bench BENCH=vco CORNER=slow`
(one bench at one corner), `make plots` (the tuning curves), `make behavioural` (the loop with every
block behavioural, for development only).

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
