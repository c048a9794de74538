"""The divider's restart latency on the whole transistor loop."""

import liftick
import loop

DIVIDE = 32
PERIOD_TOLERANCE = 0.1
RESTART = loop.RELEASE + 0.5e-9
# the first fb edge comes 3.2 to 3.6 ns after the restart edge at the corners; the run holds it up to
# LATENCY_MAX and one fb period more, so that the second edge shows whether the chain counts 32
LATENCY_MAX = 4.4e-9
STOP = RESTART + LATENCY_MAX + (1 + PERIOD_TOLERANCE) * loop.REF_PERIOD + 0.1e-9


def edges(folder, sources, band, vctl, coil=None):
    """The whole transistor loop from realign with the pump disabled, as the lock bench's check runs
    it: the reference's restart edge, and the divider's edges after it."""
    vdd, _ = liftick.supplies()
    text = loop.deck(sources, band, vctl, STOP, 3.2e-9, phase_error=0, wave="latency.txt", coil=coil, pump=False,
                     probes=["v(ref)", "v(xtop.fb)"])
    log = liftick.ngspice(text, folder, "latency", minutes=20)
    liftick.check_temperature(log, [liftick.temperature()], "latency run")
    wave = folder / "latency.txt"
    references = liftick.edges(wave, "v(ref)", vdd / 2, RESTART - 0.1e-9, RESTART + 0.5e-9)
    if len(references) != 1:
        raise liftick.BenchError(f"{len(references)} restart edges in the latency run, 1 expected")
    return references[0], liftick.edges(wave, "v(xtop.fb)", vdd / 2, RESTART, STOP)


def latency(folder, sources, band, vctl, frequency):
    """The reference's restart edge to the divider's first edge. The next fb edge must follow 32
    oscillator cycles later, so that a chain that drops edges fails here."""
    reference, feedbacks = edges(folder, sources, band, vctl)
    if len(feedbacks) < 2:
        raise liftick.BenchError(f"{len(feedbacks)} fb edges within {(STOP - RESTART) * 1e9:.1f} ns of the "
                                 f"restart, 2 expected: the divider chain is dead, drops edges or starts late")
    period, expected = feedbacks[1] - feedbacks[0], DIVIDE / frequency
    if abs(period / expected - 1) > PERIOD_TOLERANCE:
        raise liftick.BenchError(f"fb period {period * 1e9:.3f} ns after the restart, {expected * 1e9:.3f} ns "
                                 f"expected: the divider chain does not count {DIVIDE}")
    return feedbacks[0] - reference
