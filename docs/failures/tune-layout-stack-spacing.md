# tune layout: a via stack's Metal3 pad 0.2 um from a track of the same net (M3.b, M3.e)

Seen: four M3.b and four M3.e markers at the west and east ends of the sink rows, between the
vss tie strip's via stack and the row's vss track just above it.

Cause: the stack's Metal3 pad was 0.5 um tall, which left 0.2 um to the track (M3.b asks 0.21,
and M3.e 0.24 where a line wider than 0.195 um runs beside another for over 1 um). Two shapes of
one net still need the spacing when they do not touch.

Fix: the stack's Metal3 pad 0.3 um tall (0.3 um from the track), enough for its Via2 and Via3.
