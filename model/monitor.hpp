#pragma once

#include "model.hpp"

#include <cstdint>
#include <cstdlib>
#include <string>
#include <vector>

namespace liftick::monitor {

constexpr int window_cycles = 2048;
constexpr int target_count = 2048;
constexpr int tolerance = 6;

struct Reading {
    double time = 0;
    int count = 0;
    bool error = false;
    bool valid = false;
    bool lock = false;

    bool same(const Reading& other) const
    {
        return count == other.count && error == other.error && valid == other.valid;
    }
};

// MON low and MON high as read; bits 5:4 of MON high read 0
inline Reading decode(std::uint8_t low, std::uint8_t high)
{
    if (high & 0x30)
        throw Error("MON high reads " + std::to_string(high) + ", with its reserved bits set");
    Reading reading;
    reading.count = (high & 0x0f) << 8 | low;
    reading.error = high & 0x40;
    reading.valid = high & 0x80;
    return reading;
}

// what firmware sees as an error: the error bit, or a count 6 or more from 2,048
inline bool flagged(const Reading& reading)
{
    return reading.valid && (reading.error || std::abs(reading.count - target_count) >= tolerance);
}

// flagged windows: each run of equal flagged readings counts once
inline int flags_in(const std::vector<Reading>& readings)
{
    int flags = 0;
    for (std::size_t i = 0; i < readings.size(); ++i)
        if (flagged(readings[i]) && (i == 0 || !readings[i - 1].same(readings[i])))
            ++flags;
    return flags;
}

// the count farthest from 2,048, the lower on a tie
inline int farthest(const std::vector<int>& counts)
{
    if (counts.empty())
        throw Error("no count to judge");
    int worst = counts.front();
    for (int count : counts) {
        int distance = std::abs(count - target_count);
        int worst_distance = std::abs(worst - target_count);
        if (distance > worst_distance || (distance == worst_distance && count < worst))
            worst = count;
    }
    return worst;
}

}
