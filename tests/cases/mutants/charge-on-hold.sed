# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/measure/measure.cpp
# (sed -f), never in the product: the power-clock charge integrated over the hold after the ramp up instead of the ramp up
s/double q = Q\.over(up0, h0);/double q = Q.over(h0, h0 + s.T);/
