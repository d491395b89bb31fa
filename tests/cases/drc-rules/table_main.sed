# A deliberate test fault, planted by tests/gates/drc_rules.sh in a copy of scripts/drc.sh (sed -f),
# never in the product: the kit's DRC run in its table mode on the table main alone (run_drc.py --table=main)
s/--no_density > /--no_density --table=main > /
