#include "model.hpp"

#include <cmath>

namespace liftick {

std::vector<PfdCycle> step_run(const Parameters& parameters, int band, double vctl, double phase, int count,
                               bool swapped)
{
    if (count < 1)
        throw Error("a step run needs at least one cycle");
    Loop loop(parameters);
    loop.set_band(band);
    loop.set_preset(false);
    loop.set_disable(true);
    loop.set_state(vctl, vctl);
    loop.swap_pump(swapped);
    loop.stop_reference();

    // fb's first edge half a divided period in, as the settling run's square wave starts, and later
    // by whole reference periods where the reference's first edge would come before the start
    double period = 1 / parameters.reference;
    double first_fb = 0.5 * parameters.divide / parameters.frequency(band, vctl);
    if (phase > first_fb)
        first_fb += std::ceil((phase - first_fb) / period) * period;
    double enable = first_fb + 0.25e-9;
    loop.set_oscillator(true);
    loop.start_fb(first_fb);
    loop.start_reference(first_fb - phase);

    std::vector<PfdCycle> cycles;
    loop.on_cycle([&](const PfdCycle& cycle) {
        if (cycle.ref_edge >= enable)
            cycles.push_back(cycle);
    });
    while (loop.time() < enable)
        loop.advance(enable);
    loop.set_disable(false);

    double stop = enable + (count + 4) * period;
    while (static_cast<int>(cycles.size()) < count && loop.time() < stop)
        loop.advance(stop);
    if (static_cast<int>(cycles.size()) < count)
        throw Error("the step run closed " + std::to_string(cycles.size()) + " PFD cycles, "
                    + std::to_string(count) + " needed");
    cycles.resize(count);
    return cycles;
}

}
