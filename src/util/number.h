#pragma once
// A whole token read as a number, for every reader whose values are compared with a bound or with
// each other (options, result files, waves, window files, targets, the template): the token must
// be one number and a finite one (strtod reads an overflow such as 1e999 as inf, and nan and inf
// are no measurement). Each reader words its own file:line message from the verdict.
#include <cmath>
#include <cstdlib>
#include <string>

namespace senrec {
enum class NumberRead { ok, not_a_number, not_finite };
inline NumberRead read_number(const std::string& tok, double* v) {
    char* end = nullptr;
    *v = std::strtod(tok.c_str(), &end);
    if (end == tok.c_str() || *end) return NumberRead::not_a_number;
    return std::isfinite(*v) ? NumberRead::ok : NumberRead::not_finite;
}
}  // namespace senrec
