# CI over 30 minutes on 8 cores: the tuning points ran twice a corner

`.ci/run` on a clean clone of 406585d with an empty HOME and 8 cores took 2043 s of wall time and 254.3 CPU-minutes for make check, over the 30 minutes that CI aims at. The rows added for the reference current window (the in-phase seed at 150 ns, the start-up at 80 and 120 uA and the two iref steps, at every corner) had added some 95 CPU-minutes to the 159.4 of the run of 6908dab.

## Cause

The tuning bench and the model bench each ran the fourteen tuning points on the transistors at every corner: the tuning bench for its coverage, overlap and Kvco rows, and the model bench to compare the model with the same points (model_agreement). The decks were the same: both are written by `tuning::deck` from the corner's header, the cells that signoff supplies, the top level and benches/tuning_band.spice. At tt the two runs of one bench take some 21 CPU-minutes (note ci-time-tuning-split), so the second copy cost about 60 CPU-minutes over the three corners.

Raising the largest time step does not help: on the in-phase bench at tt a tmax of 10 and 20 ps in place of 5 ps saved only 6 to 12% of the time (158 and 148 s against 168 s, `signoff sim` on copies of the bench at 4ecef99), since the steps are held by the local truncation error, not by tmax.

## Fix

In one signoff run, the first of the two benches to reach a corner claims the transistor points (an exclusive create of a claim file) and runs them; the other waits for them and copies their logs and waveforms (scripts/tuning.tcl, `tuning::transistors_start` and `tuning::transistors_finish`). They share only when the inputs are the same byte for byte, comment lines aside (signoff names the bench in a comment of the cells file): the share's folder is named by the md5 sum of the header, the cells, the top level and the body. The shares lie in the run's spec folder, which signoff empties at the start of every run, so no run reads another run's points. A failed claim fails the waiting bench as well, and a claim that never ends fails it after 1440 looks of 5 s. Each bench's command.log says whether the points were run in its folder or copied, and from where.

`signoff sim signoff/fagilequad.toml tuning model --corner tt` on the working tree that was committed as d872f10: the model bench's log read 'transistor points: copied from .../spec/tuning/tt', the tuning bench's 'run in this folder', and every figure of both benches read the same to the printed digits as the same command without sharing (f_min 2.2685 GHz, f_max 2.7597 GHz, overlap 200.88 MHz, Kvco ratio 1.3944, model_agreement 0.204384%), in 408 s of wall time against 532 s, beside other runs on the same 8 cores. The first try shared nothing: the two cells files differ in the comment that names the bench, which is why comment lines are left out of the key (test share-comment-line). The second try failed the model bench: it copied the two logs but not the points' waveforms, from which it reads the frequencies; the waveforms are now copied with the logs (test share-waiter-copies).

## Result

`.ci/run` on a clean clone of 16111fb with an empty HOME and 8 cores, 2026-12-25: 1807 s of wall time and 220.0 CPU-minutes for make check, against 2043 s and 254.3 CPU-minutes for 406585d, with the same rows; the spec group of signoff/fagilequad.toml took 1623 s against 1882 s. Its results table read line for line the same as that of 406585d (compared with diff). The saving is 34 CPU-minutes rather than the 60 estimated above, and that run was still 7 s over the 30 minutes aimed at. The next run, on a clean clone of fba60b3 (the same circuits, benches and rows; scripts changed outside the benches, and in the tuning bench's script only comments), took 1489 s and 183.0 CPU-minutes (spec group 1350 s) on the same machine, within the 30 minutes; the two runs differ by some 20% in time with the same work, so the margin is small.
