# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/sim/simcheck.cpp
# (sed -f), never in the product: the worst low level (compare mode) the least instead of the greatest
s/if (want\[i\] == '0') r\.lo_max = std::max(r\.lo_max, his\[i\]);/if (want[i] == '0') r.lo_max = r.lo_max < -1e8 ? his[i] : std::min(r.lo_max, his[i]);/
