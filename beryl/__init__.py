"""beryl-lock: benches, measurements, channel and (later) the link model of the receiver slice."""
