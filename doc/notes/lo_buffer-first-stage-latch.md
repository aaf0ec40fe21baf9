# lo_buffer: no latch on the first stage

A cross-coupled latch (0.5/1 um) was placed between the outputs of the two self-biased input inverters, in addition to the latches on stages 2 and 3. At tt the delay from the tank crossing to outp then moved by 3.7 ps for a 10% change in tank amplitude, against 2.7 ps without it, and the total delay grew by 10 ps.

The latch adds hysteresis at the point where the slow sine is sliced, so the input must travel further past the trip point before stage 1 switches. That extra travel takes longer at a smaller amplitude, which is exactly the dependence that turns an I/Q amplitude difference into a phase error.

The latches are therefore placed only on the stage 2 and stage 3 outputs, where the edges are already steep. Stage 1 is kept large against its load (fanout about 0.4) so that its own delay, the part that follows the input slope, stays short.
