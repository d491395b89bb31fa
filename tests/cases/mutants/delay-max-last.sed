# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/measure/measure.cpp
# (sed -f), never in the product: the greatest delay that of the last output crossing measured
s/r\.delay_max = std::max(r\.delay_max, d);/r.delay_max = d;/
