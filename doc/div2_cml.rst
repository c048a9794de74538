Drawn divide-by-2
=================

``div2_cml`` is drawn by ``layout/div2_cml.py``, a KLayout script that places the kit's SG13_dev
PCells (npn13G2, nmos, rppd, cmim, ptap1) and draws the wires, vias and pins of this block alone.
``make layout`` writes the GDS to ``build/layout/``, extracts it with ``signoff extract`` and reduces
that netlist for simulation. Both instances in ``pll_top`` (the first divider at up to 12 GHz and
the second at half that) are the same drawn cell. The block measures 64.95 x 34.37 um (2,232.3
um2).

.. image:: div2_cml_layout.png

Floorplan
---------

The eight npn13G2 (two emitters each) stand in two quads, one for each latch. Neighbours share
the PCell's substrate ring, which is contacted all round and tied to vss, so the devices of a quad
stand 7.65 um by 6.21 um on centre. Each quad column carries one collector net on a Metal3 line from its
306 ohm load down through both devices, with i_n and i_p in the master and q_p and q_n in the
slave. The upper row holds the track pair, the lower row the hold pair, and each row's emitters are
joined by a Metal2 bridge between the two columns and dropped on Metal3 to its clock switch.

The four clock switches (14 fingers of 1.75 um) and the bias replica (2 fingers) sit in one row
under the quads with their gates strapped on top. Below them the 31 tail units (1 x 7.5 um rppd)
stand in one row at a 1.35 um pitch, so that their implant and salicide blocks merge: a dummy, the
master's 14, the replica's unit under the replica, the slave's 14 and a dummy. The ground rail with
its substrate ties runs under the units.

The coupling capacitors (14 x 14 um cap_cmim, top plate on in_p and in_n) and the two 19 um bias
resistors stand at the left. The input pins are on TopMetal1. The clock buses run on Metal2 from
the bottom plates across the switch row.

Matching
--------

The block is drawn for equal loading of each differential pair.

- Each latch's columns are mirror images, with the collector line and the base stub swapped
  between the two columns.
- The track pairs' bases come from the other latch on four Metal2 tracks between the rows. The
  columns' order makes the i_p and i_n tracks equally long (18.8 um), and q_p's track is carried
  on to the span of q_n's (25.25 um). The tracks run in the order q_n, i_n, i_p, q_p, so i_p and i_n
  lie side by side and each net has one neighbour of the other pair, of its own polarity.
- The clock buses swap levels over the replica, so ck_p and ck_n each reach one switch from the
  lower bus and one from the upper, with the same gate taps and crossings.
- The tail units of both latches and the replica's unit are one row of equal units with dummies at
  the ends and the replica's unit in the centre.

Tail mismatch was not simulated, because the analog configuration runs no mismatch samples.

Wiring capacitance
------------------

Magic's extraction of this revision (``signoff extract signoff/div2_cml.toml -D extracted=``, the
netlist in ``build/layout/magic/``), each net's whole capacitance to every other net:

.. list-table::
   :header-rows: 1

   * - net
     - p side
     - n side
     - to vss, p and n
   * - in (input, 10 GHz)
     - 3.69 fF
     - 3.70 fF
     - 1.59 and 1.55 fF
   * - ck (switch gates, 10 GHz)
     - 18.06 fF
     - 18.18 fF
     - 9.18 and 9.13 fF
   * - i (master output, 5 GHz)
     - 10.04 fF
     - 10.06 fF
     - 3.07 and 3.27 fF
   * - q (slave output, 5 GHz)
     - 10.42 fF
     - 10.30 fF
     - 3.25 and 3.01 fF

The switches' emitter nodes hold 10.2 to 10.7 fF each, about half of it the interleaved source and
drain strips of their own fingers (5.2 fF to the tail node). ck_p and ck_n couple by 4.54 fF. The
sum over all capacitors is 161.2 fF (signoff's pex figure with ``-D extracted=``), of which about
49 fF hang on the resistor bodies, which the extraction names as nets of their own.

Extraction for simulation
-------------------------

Magic writes every finger of a switch as a device of its own. With 112 PSP instances and 250
capacitors in the two dividers, one oscillator point run of the vco_hot bench took 12.9 s against
3.6 s with the schematic (tt, one thread). ``layout/reduce.py`` therefore merges parallel fingers
into one device with their summed width, finger count and junction areas, merges parallel resistor
units by m, drops the shorted dummies and moves couplings under 0.5 fF to ground on both nets. Each
net keeps its whole capacitance, which the script checks, and couplings to the resistor bodies land
on the real net. The reduced netlist is the one that both configurations name as ``extracted``. Its
sum over all capacitors is 121.5 fF (pex figure), and the same oscillator run takes 4.5 s. Its
tests are ``tests/layout/test_reduce.py``.

The div2 bench at slow, 12, 14 and 16 GHz (``signoff sim signoff/div2_cml.toml div2 --corner slow
--at fin_ghz=12.0,14.0,16.0``, with ``-D extracted=`` for Magic's netlist and ``--schematic``):

.. list-table::
   :header-rows: 1

   * - netlist
     - output swing at 12, 14, 16 GHz
     - CPU a call
   * - Magic's extraction
     - 322.6, 297.0, 266.0 mV
     - 196 s
   * - reduced
     - 330.4, 296.5, 268.1 mV
     - 67 s
   * - schematic
     - 377.4, 344.1, 316.9 mV
     - 62 s

Every run divides by 2, so the drawn divider still toggles at 16 GHz at slow with the tank's
smallest swing, a third above the row's 12 GHz. The wiring takes about 14 % of the output swing.

Checks
------

``signoff run signoff/div2_cml.toml`` runs the kit's KLayout DRC deck (no density or antenna
rules), LVS by Magic and netgen against ``blocks/div2_cml.spice`` (24 devices after merging, 9
ports), the capacitance extraction, the div2 bench at every corner, and the layout fault
``hold_pair_uncrossed``, which draws each hold pair's upper crossing to its own column and fails
LVS. Wire resistance, substrate coupling and the coil's field are not extracted. The extracted
netlist is simulated in every bench of ``signoff/liftick.toml`` that holds the divider.

The div2 row was run once against dead copies of the divider at tt and 12 GHz, with the bench's
deck on a copy of the netlist. With both tails cut the output swung 0.035 mV and the bench stopped
on its least output swing of 100 mV, so the row has no value and fails. With the clock inputs cut
the divider ran free at 13.28 GHz and the bench read a ratio of 0.885.
