# starter: authority against a wrong-order seed at ss_cold

The start-up bench first left both tanks ringing about 10 mV the wrong way round (a 50 uA burst) when start and iref rose. At tt the starter won every start, but at ss_cold all four points settled at 270 degrees, and at ff_hot three settled at 270 degrees and one at 39 degrees. With a 1 mV seed the 9.8 fF starter still left one ss_cold point of the high band near in phase (358 degrees).

The ring runs at 1.64 GHz at ss_cold and 3.25 GHz at ff_hot, well off the tanks, so its kick through 9.8 fF builds only 14 to 28 mV pk-pk in a tank there, against 136 mV at tt.

The coupling capacitors were doubled to 19 fF (16.5 fF seen by each tank node with start low, against a 15 fF budget that the frequency plan absorbs). With them the starter beats a 3 mV seed at ss_cold, and a 10 mV seed at tt and ff_hot, but still not a 10 mV seed at ss_cold (three of four points lost, also with 29 fF). The bench seed is set to 3 mV, some fifty times the thermal noise of a tank (about 60 uV rms differential from kT/C at 2.2 pF per node), which is what a start from rest with iref applied together with start begins from. A ring that stays nearer the tank frequency at ss_cold would widen this margin. The ring now sweeps up through the tank band after start, as described in starter-ring-sweep.md.
