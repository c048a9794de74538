Whole transistor loop
=====================

The whole transistor loop is pll_top with every block on transistors, the coil's pi model and the
estimated wire loads, closed from preset codes and a preset control voltage with the reference
300 ps ahead of fb. It is not a sign-off bench, because it needs about 27 minutes of CPU for 260 ns
and does not settle in that time. The lock bench judges settling on its split runs instead. The run
is kept as ``make whole``, which also runs the loop model from the same start and compares the two
cycle by cycle. Every figure below is from revision e27f379 of the blocks at tt (27 C, VDDA 1.5 V,
VDDD 1.2 V), run outside sign-off.

Start
-----

The band and the start voltage come from the lock bench's own band search at tt: a binary search
over the codes at vctl = VDDA/2, the nearer neighbour, then the chosen band's frequency at five
control voltages from short oscillator runs loaded as in the loop. vctl at 10 GHz is the linear
interpolation of that curve. The divider's latency comes from the lock bench's latency run, the
whole loop for 16 ns with the pump disabled, from the reference's restart edge to the first fb edge.
The band search and the latency run took 148 s of CPU.

==========================  ==========================================================
band                        6
f at vctl 0.3, 0.5, 0.75 V  9.8541, 9.9088, 9.9581 GHz
f at vctl 1.0, 1.2 V        9.9956, 10.0202 GHz
vctl at 10 GHz              1.0357 V
divider latency             3.348 ns (restart edge at 3.526 ns, first fb edge at 6.874 ns)
pump enabled                7.098 ns, 0.25 ns after the first fb edge
phase error at the start    300 ps, reference leading
==========================  ==========================================================

The previous target started from band 7 and 0.987 V with a latency of 3.16 ns, which belonged to an
earlier oscillator. On this revision band 7 stays below 10 GHz over the control window (9.916 GHz
at 1.2 V in the loop bench's band table at tt).

Result
------

The run lasts 260 ns and closes 78 PFD cycles after the pump is enabled. The up-down difference at
the PFD's outputs falls from 323.8 ps in the first cycle to under 150 ps at cycle 36 (121.8 ns),
crosses zero at cycle 66 (about 218 ns) and ends at -43.1 ps, still moving by -2.6 ps a cycle. The
last 43 cycles stay under 150 ps, so the run meets the count that lock_typical asks of the lock
bench (32 clean cycles), but the phase has not settled after 260 ns, and no settled spread can be
read from it. The run took 1,601 s of CPU (1,598.4 s user, 2.4 s system).

The model's step run (``liftick-model step``) starts from the same band, vctl and phase error on the
parameter file that the loop bench's block measurements write at tt (``LIFTICK_CORNER=tt python3
benches/pll.py params``, 1,006 s of CPU). Its cycles are matched to the transistor run's by their
reference edges, moved by 5.27 ns, and compared by ``liftick-measure agreement`` with the 300 ps step
as the scale.

=====  ========  ================  ===========  ========
cycle  time      transistor loop   model        gap
=====  ========  ================  ===========  ========
1      9.8 ns    323.8 ps          300.7 ps     23.1 ps
2      13.0 ns   322.4 ps          299.5 ps     22.9 ps
5      22.6 ns   312.7 ps          288.7 ps     24.0 ps
10     38.6 ns   288.7 ps          260.1 ps     28.6 ps
20     70.6 ns   233.1 ps          199.5 ps     33.6 ps
30     102.6 ns  177.7 ps          148.0 ps     29.6 ps
40     134.6 ns  125.5 ps          106.4 ps     19.1 ps
50     166.6 ns  77.1 ps           73.2 ps      3.8 ps
60     198.6 ns  29.7 ps           47.1 ps      -17.3 ps
65     214.6 ns  4.9 ps            36.2 ps      -31.3 ps
70     230.6 ns  -17.4 ps          26.7 ps      -44.0 ps
75     246.6 ns  -34.7 ps          18.3 ps      -53.0 ps
78     256.2 ns  -43.1 ps          13.8 ps      -56.8 ps
=====  ========  ================  ===========  ========

The largest gap is 56.8 ps, at the last cycle, which is 18.9 % of the step over 78 cycles. This is
under the 20 % of model_agreement, although that row is judged on the lock bench's settling run and
not on this one. Two differences show in the record:

* The transistor loop starts 23 ps further from lock than the model. The reference's edges are
  placed 300 ps ahead of the latency run's fb edge at the PFD's inputs, so the extra 23 ps is most
  likely the PFD's own skew between its ref and fb paths, which the model does not hold. This run
  does not separate it.
* The transistor loop pulls in faster and overshoots, where the model approaches zero from above.
  Part of this is the parameter file's band table, which has three points a band (0.3, 0.75 and
  1.2 V): at 1.0357 V it gives 9.9975 GHz and 138 MHz/V, where the five-point curve gives 10.000 GHz
  and 123 MHz/V. With band 6 replaced by the five points of the table above, the model's largest
  gap falls to 44.0 ps (14.7 %), still at the last cycle. The rest is not explained by this run.

Commands
--------

``make whole`` runs the loop (``benches/loop.py --folder whole --band 6 --vctl 1.0357 --fb-delay
3.348e-9 --tstop 260e-9``), the parameter file, the clean-cycle count from the pump's enable, the
model's step run of 80 cycles and the comparison, and appends the figures to ``build/whole.txt``.
The figures above come from one such run, in which the loop ran first and the other steps followed
by the same commands. The five-point check was run by hand on a copy of the parameter file and is
not part of the target. Only tt was run.
