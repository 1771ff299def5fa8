# Values of the last full run

Generated files, copied by `make results RUN="..."` after a full run of the
channel and the drawn blocks (`make check`, as CI runs it, or a release run):

- `NAME_values.csv`: signoff's own `build/signoff/NAME/spec/values.csv` for
  the channel, ota, chopper and trimdac configurations, unchanged.
- `ripple_samples.csv`: each ripple sample's printed figures, or the line it
  stopped on, written by `python3 -m kinetic_lead.results --ripple-from
  build/signoff/channel` from the samples' command logs.
- `run.txt`: one line naming the run, from the RUN argument.

`python3 -m kinetic_lead.results` builds the README's results table,
`doc/results.rst` and `doc/open_items.rst` from these files and
`signoff/pending`; a test fails when they disagree.
