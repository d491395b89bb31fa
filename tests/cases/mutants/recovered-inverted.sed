# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/measure/measure.cpp
# (sed -f), never in the product: the recovered fraction written as E / E_in instead of 1 - E / E_in
s/r\.recovered = r\.e_in > 0 ? 1 - r\.e_cycle \/ r\.e_in : 0;/r.recovered = r.e_in > 0 ? r.e_cycle \/ r.e_in : 0;/
