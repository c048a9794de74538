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

## Results

RESULTS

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
