# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/measure/measure.cpp
# (sed -f), never in the product: the net energy per cycle of every line counted twice
s/le\.net = E\.over(ta, tb) \/ nc;/le.net = 2 * E.over(ta, tb) \/ nc;/
