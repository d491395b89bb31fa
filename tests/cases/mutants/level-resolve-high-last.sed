# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/sim/simcheck.cpp
# (sed -f), never in the product: the worst high level (resolve mode) that of the last window evaluated
s/if (high) r\.hi_min = std::min(r\.hi_min, los\[i\]);/if (high) r.hi_min = los[i];/
