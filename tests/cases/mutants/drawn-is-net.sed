# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/measure/measure.cpp
# (sed -f), never in the product: the energy drawn integrated from the net power instead of its positive part
s/pin\[k\] = std::max(p\[k\], 0\.0);/pin[k] = p[k];/
