# starter: order lost under a slow iref ramp and an early iref at ss

`make start-sequence` (doc/start-sequence.md, commit fa83a7f, extracted core, 3 mV wrong-order seed) lost the start order at ss in band 0 at vtune 0 in two cases. With iref 1 ns ahead of start, ss_cold read 267.0 degrees and ss 1.08 V 85 C 359.9 degrees; tt held up to 4 ns. With iref ramping over 200 ns under a high start, ss_cold read 268.1 degrees and ss 1.08 V 85 C 179.5 degrees, while tt and band 1 at vtune 1.2 V held at every corner run.

Cause, as far as these runs show: the swept ring passes the tank frequency within the first few nanoseconds after start (note starter-ring-sweep). When the cores gain enough current to grow only later, as under a slow ramp, or are already growing before start, as under an early iref, the ring has settled away from the tank and its kicks no longer set the mode. The runs do not separate the two effects further.

Fix at the time: none in the circuit; the README's operation section required iref to rise together with start, or after it, and quickly, and the slow ramp stood in signoff/pending.

Later fix: the core now gates its own tail current, so the order no longer depends on when iref arrives (note qvco_core-start-gate). `make start-sequence` was run again on that core at every corner and crossing; its record is doc/start-sequence.md.
