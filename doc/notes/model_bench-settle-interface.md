# Model bench: its settled loop stopped on the loop bench's new settle interface

## Symptom
`make params` on ed372f0 (the model bench merged with the loop bench's new settle rule and the sample-clock tap) ran its tuning grid, delays, main run and noise runs, 90.6 CPU-minutes, and then stopped with `TypeError: settled_figures() missing 1 required positional argument: 'settled_at'`, so no parameter file was written.

## Cause
The model bench settles the transistor loop through loop.py's functions. The loop bench's settle work (merged beside it) gave `settled_figures` a settle-cycle argument, moved the lock verdict into `lock_verdict` and the trace into `settle_of_run`, and the model bench still called the old forms. Each branch passed its own tests, and no test calls `settled_loop`, which needs a whole transistor run.

## Fix
`settled_loop` takes the trace and settle cycle from `loop.settle_of_run`, passes the cycle to `settled_figures` and takes lock from `loop.lock_verdict`, as the loop bench does (94c7002). The model bench has not run since, so the parameter file is still the one of 95edbe9.
