"""The link model: peak-distortion eye, linear loop on the measured tuning paths (loop, paths), timing budget,
wake time, jitter tolerance (beryl.model.*)."""
