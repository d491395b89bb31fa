# Unmet figures

**1 rows.**

| # | § | item | measured | required | since |
|---|---|---|---|---|---|
| 1 | §9.2 | CI on a clean clone | 60 min 1 s on 2 cores | within 60 minutes on 2 cores | - |
