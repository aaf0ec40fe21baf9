# make fmcw: the six chirps wrote one waveform file a band

The first `make fmcw` (clean clone of e043423) ran its six chirps side by side, and each deck wrote its waveform as fmcw_b0.dat or fmcw_b1.dat, named by band alone. The three corners of a band wrote the same file at once; the first corner read renamed it away, and the other four chirps failed with no waveform. Each deck now names its file by corner and band (fmcw_CORNER_bBAND.dat), and the chirps were run again.
