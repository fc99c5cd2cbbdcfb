# An output of the wrong polarity does not follow the sent symbols
invert 1
expect failure eye: the output does not follow the sent symbols*
