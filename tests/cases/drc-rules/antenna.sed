# A deliberate test fault, planted by tests/gates/drc_rules.sh in a copy of scripts/drc.sh (sed -f),
# never in the product: the kit's DRC run with its antenna deck added (run_drc.py --antenna): rules beyond those of run_drc.py --no_density alone (specification §2.1)
s/--no_density > /--no_density --antenna > /
