# make crossings: a bench with a missed row reported as failed

The first run of `make crossings` on the drawn core (commit fa83a7f) wrote the tuning and oxide sections of doc/crossings.md as failed runs with only their last lines, because signoff sim exits 1 when a row is missed and the script took any non-zero exit as a failure. The figures were there, but the tables were not written.

Fix: scripts/crossings.tcl now calls a run 'missed' when signoff sim exits 1, at least one verdict line reads missed, values.csv exists and no run gave no value or an ngspice error; such a bench is written with its table and verdicts. Any other non-zero exit still fails the target. Each bench's full output is kept in build/crossings/BENCH/output.log. The report was made again by a whole new run on commit 8e1fb0a.
