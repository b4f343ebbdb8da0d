"""The link model: peak-distortion eye, linear loop, timing budget, wake time (beryl.model.*)."""
