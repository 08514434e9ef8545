* a resistor for the batch cache test
R1 in out 1k
