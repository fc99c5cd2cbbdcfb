# No waveform file at all
waveform absent.txt
expect failure eye: no waveform*
