# Tuning points read before the gated tail had settled

## Failure

`.ci/run` on a clean clone of eed649a (8 cores) missed tuning_held_point: 0.329% at tt and 0.347% at ss_cold against 0.1% (ff_hot 0.068%). The tuning bench's settle figure rose from 744 ppm (signoff sim at tt on dd537ba) to 3239 ppm at tt, and its Kvco ratio from 1.41 to 1.49.

## Cause

Each tuning point, and the fresh point of the held bench, starts from its own operating point with a starter pulse from 1 to 21 ns and reads from 28 to 40 ns. Since the start gate, the tail turns on only after the iref detector trips and then through the weak driver of the tail switch (note qvco_core-start-gate); with iref rising together with start, the tanks reach full swing 22 to 32 ns after start (startup_time in signoff sim of the startup bench at b3f0c05), so the read window fell on the end of the growth and the varactor gates' settling.

## Fix

The tuning, held and noise benches settle iref before start (iref_rest at 100 uA), as the operation now allows, and the tuning and held points read from 38 to 50 ns. signoff sim of the held bench at commit 0e56c53: 0.045% at tt and 0.067% at ss_cold. With iref settled alone and the 28 to 40 ns window, the same bench read 0.119% and 0.172% (signoff sim on the working tree of b3f0c05 with that change alone), so both changes were needed. Each point now costs 50 ns instead of 40 ns of simulation, so the tuning and model commands have 45 minutes in signoff/fagilequad.toml instead of 30; in the CI run of eed649a the tuning command at tt was still running after 26 minutes among the other benches.
