# A deliberate test fault, planted by tests/gates/drc_rules.sh in a copy of scripts/drc.sh (sed -f),
# never in the product: the kit's DRC run without its sg13g2_maximal deck (run_drc.py --disable_extra_rules)
s/--no_density > /--no_density --disable_extra_rules > /
