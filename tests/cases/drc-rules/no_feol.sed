# A deliberate test fault, planted by tests/gates/drc_rules.sh in a copy of scripts/drc.sh (sed -f),
# never in the product: the kit's DRC run without its front-end rule decks (run_drc.py --no_feol)
s/--no_density > /--no_density --no_feol > /
