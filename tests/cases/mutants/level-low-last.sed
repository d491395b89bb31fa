# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/sim/simcheck.cpp
# (sed -f), never in the product: the worst low level (compare mode) that of the last window and rail evaluated
s/if (want\[i\] == '0') r\.lo_max = std::max(r\.lo_max, his\[i\]);/if (want[i] == '0') r.lo_max = his[i];/
