# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/sim/simcheck.cpp
# (sed -f), never in the product: the worst low level (resolve mode) that of the first window evaluated
s/else r\.lo_max = std::max(r\.lo_max, his\[i\]);/else r.lo_max = r.lo_max < -1e8 ? his[i] : r.lo_max;/
