"""skerro mc: Monte Carlo on keeper contention of the domino cells (docs/mc.md).

bench    the decks (evaluate against one input, the 110 C hold) under the kit's mismatch models
measure  runs them and reads the figures: spreads, limits, sigma levels, yield
run      the command: settings, jobs on the shared pool, build/mc, docs/mc.json
report   per-cell table, histograms, the table in docs/mc.md
"""
