# tuning bench: held point read before it had settled

The held point (vtune stepped from 0.4 to 0.6 V at 30 ns while oscillating) first disagreed with the fresh 0.6 V point by 0.32 to 0.53%, against the 0.1% row. It was read 28 to 40 ns after the step, only about two varactor gate time constants (15 ns), so the gates still carried part of the step, and the held frequency read high.

The held run now reads 90 to 102 ns after the step, about six time constants. The two agree within 0.003% at all three corners in the sign-off run. The fresh points need no such wait, because each starts from its own operating point.
