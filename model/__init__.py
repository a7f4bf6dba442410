# Error and noise model of the channel
