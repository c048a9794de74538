"""The divider's restart latency on the whole transistor loop."""

import divider
import liftick
import loop

DIVIDE = 32
PERIOD_TOLERANCE = 0.1
RESTART = loop.RELEASE + 0.5e-9
# the first fb edge comes 3.2 to 3.6 ns after the restart edge at the corners; the run holds it up to
# LATENCY_MAX and one fb period more, so that the second edge shows whether the chain counts 32
LATENCY_MAX = 4.4e-9
# as in the whole loop, so that realign holds the divider in its stop state before the restart
CHAIN_RELEASE = loop.RELEASE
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
    return counted(reference, feedbacks, STOP - RESTART, frequency)


def counted(reference, feedbacks, span, frequency):
    """The first fb edge after the restart edge, once the next one has followed 32 oscillator cycles
    later."""
    if len(feedbacks) < 2:
        raise liftick.BenchError(f"{len(feedbacks)} fb edges within {span * 1e9:.1f} ns of the "
                                 f"restart, 2 expected: the divider chain is dead, drops edges or starts late")
    period, expected = feedbacks[1] - feedbacks[0], DIVIDE / frequency
    if abs(period / expected - 1) > PERIOD_TOLERANCE:
        raise liftick.BenchError(f"fb period {period * 1e9:.3f} ns after the restart, {expected * 1e9:.3f} ns "
                                 f"expected: the divider chain does not count {DIVIDE}")
    return feedbacks[0] - reference


def chain_latency(folder, sources, frequency, amplitude):
    """The same restart on the divider chain alone, driven at the tank's nodes at the lock point's
    frequency and swing through 50 ohm a side, as the divider bench drives it: the reference's
    restart edge to the divider's first edge, with the next edge checked as in latency. Realign
    falls as late as in the whole loop, so that the divider has reached its stop state."""
    vdd, vddd = liftick.supplies()
    release = CHAIN_RELEASE
    first_edge = release + 0.5e-9
    stop = first_edge + LATENCY_MAX + (1 + PERIOD_TOLERANCE) * loop.REF_PERIOD + 0.1e-9
    reference = loop.reference_edges(first_edge, loop.run_start(release, 3.2e-9, 0), stop, vdd)
    realign = f"0 {vddd:g} {release:.4e} {vddd:g} {release + 50e-12:.4e} 0"
    text = divider.deck(sources, frequency, amplitude, stop, probes=["v(ref)"], wave="chain_latency.txt",
                        reference=reference, realign=realign)
    log = liftick.ngspice(text, folder, "chain_latency", minutes=20)
    liftick.check_temperature(log, [liftick.temperature()], "chain latency run")
    wave = folder / "chain_latency.txt"
    references = liftick.edges(wave, "v(ref)", vdd / 2, first_edge - 0.1e-9, first_edge + 0.5e-9)
    if len(references) != 1:
        raise liftick.BenchError(f"{len(references)} restart edges in the chain latency run, 1 expected")
    feedbacks = liftick.edges(wave, "v(fb)", vdd / 2, first_edge, stop)
    return counted(references[0], feedbacks, stop - first_edge, frequency)
