# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/measure/measure.cpp
# (sed -f), never in the product: the delay of an adiabatic bench taken from the start of the output phase's ramp instead of its midpoint
s/from = up0 + 0\.5 \* s\.T;/from = up0;/
