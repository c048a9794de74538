#include "check.hpp"
#include "monitor.hpp"

#include <functional>
#include <iostream>
#include <string>
#include <vector>

using namespace liftick;
using namespace liftick::monitor;
using namespace check;

namespace {

Reading reading(int count, bool valid = true, bool error = false)
{
    Reading result;
    result.count = count;
    result.valid = valid;
    result.error = error;
    return result;
}

// 2,058 valid with its error bit: 0x80a, low byte 0x0a, high byte 0xc8
void decode_known_words()
{
    Reading flagged_word = decode(0x0a, 0xc8);
    expect(flagged_word.count == 2058 && flagged_word.valid && flagged_word.error,
           "0x0a, 0xc8 reads " + std::to_string(flagged_word.count));
    Reading swapped = decode(0xc8, 0x0a);
    expect(swapped.count == 0xac8 && !swapped.valid && !swapped.error, "bytes swapped read as the right word");
    Reading locked = decode(0xff, 0x87);
    expect(locked.count == 2047 && locked.valid && !locked.error, "0xff, 0x87 reads " + std::to_string(locked.count));
    Reading stale = decode(0x00, 0x48);
    expect(stale.count == 2048 && !stale.valid && stale.error, "valid and error bits swapped");
}

void decode_refused()
{
    expect_throws([] { decode(0x00, 0x98); }, "MON high with bit 4 set");
    expect_throws([] { decode(0x00, 0xa8); }, "MON high with bit 5 set");
}

// flagged at 6 counts or more either way, only when valid
void threshold()
{
    expect(!flagged(reading(2048)), "2,048 flagged");
    expect(!flagged(reading(2043)) && !flagged(reading(2053)), "5 counts off flagged");
    expect(flagged(reading(2042)) && flagged(reading(2054)), "6 counts off not flagged");
    expect(flagged(reading(2037)) && flagged(reading(2059)), "a 0.5 % error not flagged");
    expect(!flagged(reading(2030, false)), "an invalid count flagged");
    expect(flagged(reading(2048, true, true)), "the error bit not flagged");
    expect(!flagged(reading(2048, false, true)), "the error bit of an invalid word flagged");
}

// equal flagged readings are one window; a different one is another
void flagged_windows()
{
    std::vector<Reading> readings = {reading(2048), reading(2060), reading(2060), reading(2048), reading(2060),
                                     reading(2036), reading(2036, false)};
    expect(flags_in(readings) == 3, "flagged windows " + std::to_string(flags_in(readings)));
    expect(flags_in({}) == 0, "no readings flagged");
}

void farthest_pick()
{
    expect(farthest({2047, 2050}) == 2050 && farthest({2050, 2047}) == 2050, "2,050 not the farthest");
    expect(farthest({2045, 2049}) == 2045 && farthest({2049, 2045}) == 2045, "2,045 not the farthest");
    expect(farthest({2046, 2050}) == 2046 && farthest({2050, 2046}) == 2046, "a tie not taken low");
    expect(farthest({2048}) == 2048, "one count");
    expect_throws([] { farthest({}); }, "no counts");
}

}

int main()
{
    return run_all([] {
        decode_known_words();
        decode_refused();
        threshold();
        flagged_windows();
        farthest_pick();
    });
}
