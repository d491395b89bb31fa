# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/sim/simcheck.cpp
# (sed -f), never in the product: the worst high level (compare mode) that of the first window and rail evaluated
s/if (want\[i\] == '1') r\.hi_min = std::min(r\.hi_min, los\[i\]);/if (want[i] == '1') r.hi_min = r.hi_min > 1e8 ? los[i] : r.hi_min;/
