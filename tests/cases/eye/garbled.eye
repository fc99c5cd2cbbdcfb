# A waveform file that holds an error message in place of numbers
waveform garbled.txt
expect failure eye: line * is not a time and a value
