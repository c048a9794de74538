Noise estimates
===============

The noise bench (``python3 benches/pll.py noise``, run at slow, where the specification sets
random jitter) measures what the loop's gain and noise at the lock point need: the pump's currents
and vmid from DC runs, the band that the search finds at vmid on transistors with its curve at
0.3, 0.5, 0.75, 1.0 and 1.2 V (as the lock and spur benches find it), the filter, the varactor and
the pump's capacitance, and the PFD and pump's gain near lock. It adds the loop model's noise inputs
from ``benches/noise.py``, runs the model's noise run (``liftick-model noise``) on that lock band's
parameter file and prints the jitter (``rj_ps`` and its shares ``rj_osc_ps``, ``rj_pump_ps`` and
``rj_r1_ps``), the oscillator's L(1 MHz) (``l_1m_dbc_hz``) and its figure of merit (``fom_db``).
The tuning tables of every band, the drift tables, the window and the divider's latency, which
only the loop bench's rows need, are not measured here. The noise inputs are the
free-running oscillator's phase noise (``osc_noise`` rows) and the pump's output current noise
with up and dn both on (``pump_noise`` rows). The loop bench leaves them out and prints no
jitter. ngspice has no periodic noise analysis and its devices are silent in transient, so both
are estimates from simulated sensitivities and device noise. In the sign-off run of 4b093bc both
div2_cml are the drawn divider's reduced extraction and the rest is the schematic with estimated
wire loads; the development runs named below took the divider's schematic. The bench reads no
value out of a netlist; it takes only the names of vco_core's internal nodes from its subcircuit.

Oscillator
----------

The oscillator runs as in the loop (vco_core, coil, ce_buf, cml_outbuf, both div2_cml and bias,
with their wire loads), in the band that the search leaves at vmid and at the vctl that puts it at
10 GHz on that band's tuning curve, both from the parameter bench's band table (run alone,
``benches/noise.py --vmid V --out FILE`` searches at the given vmid and runs five points from 0.3
to 1.2 V).
vco_core and the coil's centre tap run
from a supply of their own, whose mean power over the 2 ns before the first kick is the
oscillator's power.

Impulse sensitivity
   One transient carries 20 triangular current pulses of 10 fC and 2 ps into tank_p, 18 cycles
   apart and a twentieth of a cycle later each time, so that they sample the cycle evenly. For
   each kick a line is fitted to the rising crossings of tank_p - tank_n over the 6 cycles before
   it and over the last 6 cycles before the next kick (at least 11 cycles after it, once the
   amplitude has settled). The phase shift is the difference of the two lines at the first
   crossing after the kick, and the kick's phase is taken from the line before it, with zero at
   the differential's rising crossing. ``liftick-measure kicks`` refuses a record whose largest
   shift is under 20 times the scatter of the crossings about their lines, or whose kicks leave a
   quarter of the cycle unsampled. tank_n's sensitivity is tank_p's half a cycle later, since the
   core is symmetric.

Noise at the bias points
   At 16 points of the cycle before the first kick every internal node of vco_core is held at its
   voltage there through a 1 kH inductor from a source. The inductors are noiseless, short at DC
   and open at every noise frequency, so each device sits at its bias of that point while its
   noise reaches the tank freely. tank_p and tank_n are held by sources, and .noise of their
   currents and of their difference gives each node's density and the correlation of the two.
   The noise at the carrier is taken with the coil in place. The noise from 10 kHz to 100 MHz is
   taken without it, since the held tank nodes would otherwise carry the coil's own low-frequency
   thermal noise, which in the oscillator flows in the coil and moves nothing. The decks use the
   default solver, because KLU breaks .noise, and every device's share at one point is checked
   for a negative or missing value.

Sensitivities
   ``oscillator.sensitivities`` runs the point deck at the lock point with a DC current injected,
   a current source of the bench, into one node at a time: the varactor's base bias vvar, its
   collector bias vtc and the pair's tail node, each way. An operating point first reads the
   nodes' DC resistance and sizes the injections for a move of about 10 mV (and 4 % of the core's
   current at the tail). Each run lasts 6 ns and is read over whole periods from 3 to 4.5 and from
   4.5 to 6 ns; a frequency move that differs between the two windows by more than 3 % of the
   largest fails the bench. The bases' sensitivity (Hz per volt of the mean of var_p and var_n)
   and vtc's come from one 2 x 2 solve over the measured moves of both nodes in both injections,
   so that a cross move is not booked to the wrong path. The tail's pushing (Hz/A) is the
   frequency's move over the measured move of the core's supply current, with vco_core and the
   coil on a supply of their own: the tail's current alone moves, not ibias, which would move
   the varactor's bias as well.

Combination
   The white part follows Hajimiri and Lee with the cyclostationary noise of each bias point:

   .. math::

      L_w(f) = \frac{\langle h_p^2 S_{pp} + h_n^2 S_{nn} + h_p h_n (S_{pp} + S_{nn} - S_{dd}) \rangle
               - D}{2 (2 \pi f)^2}

   where h is the phase shift per coulomb, S the carrier densities in A^2/Hz, the mean is over the
   cycle and D is the same sum's term at zero frequency (each node's noise weighted coherently by
   its sensitivity). A steady current into the tank flows through the coil, so the term at zero
   frequency comes instead from the slow common-mode current, which is the tail's, through the
   tail's pushing K:

   .. math::

      L_t(f) = \frac{(2 \pi K)^2 \langle 2 S_{pp}(f) + 2 S_{nn}(f) - S_{dd}(f) \rangle}{2 (2 \pi f)^2}

   The varactor's bias networks reach the frequency through the junctions' capacitance, not as a
   current into the tank. The .noise deck at the bias points carries a noiseless behavioural
   source whose voltage is the bases' sensitivity times the mean of v(var_p) and v(var_n) plus
   vtc's sensitivity times v(vtc), so that the two networks' correlation is kept; its density
   S_f is the frequency noise in Hz^2/Hz, and

   .. math::

      L_b(f) = \frac{\langle S_f(f) \rangle}{2 f^2}

   L(f) = L_w(f) + L_t(f) + L_b(f), the single-sided phase noise, from 10 kHz to 100 MHz at four
   points a decade. ``liftick-measure phasenoise`` computes it and each path's share from the two
   tables that the bench writes (``isf.csv`` and ``sources.csv``), and the bench prints L(1 MHz)
   in total and by path (``l_1m_white_dbc_hz``, ``l_1m_tail_dbc_hz``, ``l_1m_base_dbc_hz`` and the
   shares ``share_white_1m``, ``share_tail_1m`` and ``share_base_1m``). The ``osc_noise`` rows,
   the model's input for the jitter, are the total, so the jitter holds every path.

Checks
   Leeson's formula with the tank's Q of 10, the measured differential amplitude A and the signal
   power that a switched pair of the core's current I gives the tank (I A / pi), with a noise
   factor of 1, is the floor that the estimate should stay above. ``benches/noise.py`` run alone
   prints it (``leeson_1m_dbc_hz``) with the noise factor that it implies, but no bench fails on
   it, and the noise bench (``benches/pll.py noise``) does not compute it, so the sign-off run of
   4b093bc does not check it. The figure of merit is
   -L(1 MHz) + 20 log(f0 / 1 MHz) - 10 log(P / 1 mW).

   These checks do not catch kicks that carry no charge. A copy with the kicks at zero
   (``tests/faults/noise_kicks_dead.patch``, ``benches/noise.py --vmid 0.6333`` at tt, a
   development run recorded at revision f9369e5) ran through: the ISF's peak fell from 2.75e-3
   to 6.1e-5 rad/fC, but ``liftick-measure kicks`` took the record, since the shifts that it found
   without any charge (about 6e-4 rad) are far above the crossings' scatter, and L(1 MHz) moved
   only from -88.34 to -88.46 dBc/Hz, because the slow path, which uses the pushing and not the
   ISF, makes 97 % of it. The sign-off's fault stage does not run this copy.

Not covered
   vctl's own source is the loop's (pump and R1) and is counted there. The buffers' noise enters
   only through their loading at the bias points. No ``divider_noise`` row is measured. The
   tail's pushing is a DC figure, so a slower effect of the tail on the bases' bias would be
   counted at full size.

Pump
----

The pump runs with the bias block, its bias input at ib_cp, up and dn held at VDDA and upb and dnb
at ground through 1 kohm, dis low, and vctl held at the oscillator's lock point by a source whose
current is the pump's output. .noise of that current from 10 kHz to 100 MHz, four points a decade,
gives the ``pump_noise`` rows in A^2/Hz. They hold while both currents flow, which in lock is the
PFD's reset pulse of each reference cycle.

Results at slow
---------------

.. list-table:: Bench noise at slow (``signoff sim signoff/liftick.toml noise --corner slow``, the
   bench by path at revision 9f3476d, on the oscillator of 4b093bc)
   :header-rows: 1

   * - figure
     - value
   * - band, vctl, f0
     - 1, 0.4955 V, 10.004 GHz
   * - core power
     - 2.458 mW
   * - L(1 MHz)
     - -91.40 dBc/Hz: white -99.31 (16 %), tail -96.28 (33 %), bases -94.30 dBc/Hz (51 %)
   * - sensitivities
     - tail 56.06 MHz/mA (0.387 nA/rtHz of tail noise at 1 MHz), bases -463.4 MHz/V, vtc
       93.9 MHz/V
   * - figure of merit
     - 167.50 dB
   * - rj from 10 kHz to 100 MHz
     - 0.505 ps (oscillator 0.421, pump 0.277, R1 0.037 ps)

The sign-off run of 4b093bc, with the earlier bench that moved ibias for its pushing and left the
bases' bias out, read -86.47 dBc/Hz and an rj of 0.705 ps on the same oscillator: ibias moves the
varactor's base bias as well as the tail, so that bench multiplied the tail's noise by both paths.
The noise bench as recorded at revision
4dd3845 read L(1 MHz) of -94.9 dBc/Hz at slow on the oscillator before its third drift
compensation (6a8e5de), with its band searched at VDDA/2 rather than at vmid.
