# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/measure/measure.cpp
# (sed -f), never in the product: a history class's spread taken as (min - max) / mean, the least and greatest group charges exchanged
s/double b = (hi - lo) \/ mean;/double b = (lo - hi) \/ mean;/
