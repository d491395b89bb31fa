# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/measure/measure.cpp
# (sed -f), never in the product: the fit's worst residual the least
s/? d + f\.residual : std::max(f\.residual, d);/? d + f.residual : \&p == \&pts.front() ? d : std::min(f.residual, d);/
