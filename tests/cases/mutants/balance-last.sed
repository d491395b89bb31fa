# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/measure/measure.cpp
# (sed -f), never in the product: the balance figure that of the last phase and history class evaluated instead of the greatest
s/} else if (!std::isnan(r\.balance) \&\& b > r\.balance) {/} else if (!std::isnan(r.balance)) {/
