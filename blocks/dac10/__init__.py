"""dac10, the transmit-baseband DAC of the test radio."""
