# The training sweep did not judge the trim's setting

What was seen: the first run of `make train-sweep` on the logic with the setting search (200 cases on
the params.json of `signoff sim signoff/celsi.toml blocks --corner tt_025C_1v80` at 30a6028) recorded
each case's delay and Vref codes against the sweep's centre, but neither the setting that the logic
trained nor the one that the training's rule picks on the exhaustive sweeps: a case trained at another
setting, with its codes within a step of that setting's sweep, would have been counted within.

Cause: celsi.train_sweep's classes and records were written before the trim had a setting;
celsi.training's result has carried `setting` and `sweep_setting` since, and the logic bench compares
them, but the sweep's classify() and record_of() never read them.

Fix: a case is wrong where its setting is not the rule's (the reason names both), a result without
either setting, or with one outside 0..3, is refused as garbled (tests/test_train_sweep.py, both
orders), the records and summary.md give both settings, and a record written before (without
sweep_setting) is run again rather than reused.
