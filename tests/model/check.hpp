#pragma once

#include "model.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace check {

inline std::vector<std::string> problems;
inline int checks = 0;

inline void expect(bool condition, const std::string& message)
{
    ++checks;
    if (!condition)
        problems.push_back(message);
}

inline void expect_near(double value, double wanted, double tolerance, const std::string& what)
{
    std::ostringstream message;
    message.precision(10);
    message << what << " is " << value << ", expected " << wanted << " within " << tolerance;
    expect(std::fabs(value - wanted) <= tolerance, message.str());
}

inline void expect_throws(const std::function<void()>& action, const std::string& what)
{
    bool thrown = false;
    try {
        action();
    } catch (const liftick::Error&) {
        thrown = true;
    }
    expect(thrown, what + " did not fail");
}

// every test in turn, an exception as one failure, then the count; the exit status
inline int run_all(const std::function<void()>& tests)
{
    try {
        tests();
    } catch (const std::exception& error) {
        problems.push_back(std::string("exception: ") + error.what());
    }
    for (const auto& problem : problems)
        std::cerr << "FAIL " << problem << "\n";
    std::cout << checks - static_cast<int>(problems.size()) << " passed, " << problems.size() << " failed\n";
    return problems.empty() ? 0 : 1;
}

}
