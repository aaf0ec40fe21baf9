# make iref-window: two record runs that read nothing

The first run of `make iref-window` at tt, ss_cold and ff_hot (commit 1690215) wrote every start-up cell as 'no figures'. The start-up bench prints oxide figures whose names hold digits (i1_gs_peak), which the run-line parser of scripts/startorder.tcl refused. scripts/irefwindow.tcl caught any parse error as a run without figures, so the refusal was hidden. The parser now reads names with digits. A line of figures that cannot be read now fails the script, and only a line that holds no figures counts as a run without them (tests figures-with-digits and garbled-figures).

The second run (1e21256) stopped with no record, on a missing t_swing_ns. The start-up post had since been changed to leave that figure out when a tank never holds 0.8 V. The script now counts such a run as 'no start' (test startup-no-start), and it keeps signoff's output in build/iref-window/output.log, so that a failed report no longer loses the runs. The third run, on cab2b53, wrote doc/iref-window.md.
