"""The divider's restart latency on the whole transistor loop."""

import liftick
import loop

DIVIDE = 32
# three fb periods after the restart and some margin: the second edge shows whether the chain counts
# 32, and at slow the first comes 4.4 ns after the restart, so two periods could not hold it
LATENCY_STOP = loop.RELEASE + 0.5e-9 + 3 * loop.REF_PERIOD + 1.2e-9
PERIOD_TOLERANCE = 0.1


def latency(folder, sources, band, vctl, frequency):
    """The whole transistor loop from realign with the pump disabled, as the lock bench's check runs
    it: the reference's restart edge to the divider's first edge. The next fb edge must follow
    32 oscillator cycles later, so that a chain that drops edges fails here."""
    vdd, _ = liftick.supplies()
    text = loop.deck(sources, band, vctl, LATENCY_STOP, 3.2e-9, phase_error=0, wave="latency.txt", pump=False,
                     probes=["v(ref)", "v(xtop.fb)"])
    log = liftick.ngspice(text, folder, "latency", minutes=20)
    liftick.check_temperature(log, [liftick.temperature()], "latency run")
    restart = loop.RELEASE + 0.5e-9
    wave = folder / "latency.txt"
    references = liftick.edges(wave, "v(ref)", vdd / 2, restart - 0.1e-9, restart + 0.5e-9)
    feedbacks = liftick.edges(wave, "v(xtop.fb)", vdd / 2, restart, LATENCY_STOP)
    if len(references) != 1:
        raise liftick.BenchError(f"{len(references)} restart edges in the latency run, 1 expected")
    if len(feedbacks) < 2:
        raise liftick.BenchError(f"{len(feedbacks)} fb edges within {(LATENCY_STOP - restart) * 1e9:.1f} ns of the "
                                 f"restart, 2 expected: the divider chain is dead or drops edges")
    period, expected = feedbacks[1] - feedbacks[0], DIVIDE / frequency
    if abs(period / expected - 1) > PERIOD_TOLERANCE:
        raise liftick.BenchError(f"fb period {period * 1e9:.3f} ns after the restart, {expected * 1e9:.3f} ns "
                                 f"expected: the divider chain does not count {DIVIDE}")
    return feedbacks[0] - references[0]

