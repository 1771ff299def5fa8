# CI run

`.ci/run` on a clean clone of commit eedf400 with `../shared` beside it,
empty HOME, on this machine (8 cores), 2026-12-22. Last line of signoff:
SIGNOFF OPEN (every failure on `signoff/pending`).

| Measure | This run | Plan's budget |
|---|---|---|
| CI wall time | 2045 s (34.1 min) | 30 min |
| Longest single run | 30 min: gain at slow and offset500 stopped at their 30-minute limit; gain at typical finished after 28.7 min | 10 min |
| Total CPU time of the run (user, from `time bash .ci/run`) | 245.7 min | 150 CPU-minutes |

All three exceed the plan's budgets: a 12 ms channel transient with the clock
running takes 23 to 30 minutes. The configuration that followed this run sets
`patience = 2`, which lets such runs go on for up to 60 minutes, and bounds offset500
at 40 minutes, so the next CI run will take longer than this one.

Figures that signoff judged in this run:

| Row | Figure |
|---|---|
| function_typical | 39.8302 dB (gain at typical) |
| supply_current | 61.816 uA |
| startup | 29.586 mV (worst corner) |
| gain at fast | 35.6925 dB, mean -19.129 mV (row unmet) |
| faults | the CMFB fault failed the start-up row as required |
