# A deliberate test fault, planted by tests/gates/second.sh in a copy of src/measure/measure.cpp
# (sed -f), never in the product: the history class keyed (inputs > previous inputs) instead of (previous inputs > inputs)
s/std::string key = prev->second + ">" + it->second;/std::string key = it->second + ">" + prev->second;/
