# A run that stopped halfway through the window
truncate 0.5
expect failure eye: the waveform ends before*
