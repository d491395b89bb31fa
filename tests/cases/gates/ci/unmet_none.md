# Unmet figures

**0 rows.**

| # | § | item | measured | required | since |
|---|---|---|---|---|---|
