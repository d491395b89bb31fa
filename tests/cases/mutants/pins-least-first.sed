# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/plan/plan.cpp
# (sed -f), never in the product: the least pin access that of the first pin (by name)
s/if (least < 0 || n < least) least = n;/if (least < 0) least = n;/
