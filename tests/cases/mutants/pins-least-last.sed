# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/plan/plan.cpp
# (sed -f), never in the product: the least pin access that of the last pin (by name) instead of the fewest tracks
s/if (least < 0 || n < least) least = n;/least = n;/
