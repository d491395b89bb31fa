# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/measure/measure.cpp
# (sed -f), never in the product: the fit's C taken from the fastest point's clock charge instead of the slowest's
s/return x\.T < y\.T; });/return x.T > y.T; });/
