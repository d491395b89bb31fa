# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/measure/measure.cpp
# (sed -f), never in the product: the adiabatic delay taken at the output's falling crossing of Vdd/2 instead of its rising one
s/x = crossing(t, v, up0, up0 + (1 + s\.H) \* s\.T, 0\.5 \* s\.vdd, +1);/x = crossing(t, v, up0, up0 + (1 + s.H) * s.T, 0.5 * s.vdd, -1);/
