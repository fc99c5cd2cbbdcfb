# A waveform whose time steps back
waveform backwards.txt
expect failure eye: time runs backwards at line 3 of *
