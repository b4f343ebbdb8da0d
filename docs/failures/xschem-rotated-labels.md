# xschem sheets: rotated net labels drawn away from their pins

Seen: in an SVG export of a test sheet, lab_pin labels rotated by 90 or 270 degrees on the top and
bottom pins of a MOS were drawn tens of units away from their pins and over the device's own text
(w, l, ng, m), so a reader could not tell which pin a label named.

Cause: the kit's device symbols put their parameter text right of the drain and source pins, and a
rotated label's text runs along the pin axis.

Fix: every sheet uses horizontal labels only: a 20-unit wire from each drain, source, collector and
emitter pin to its label, a 70-unit (MOS) or 60-unit (HBT) wire from the bulk or substrate pin to
the right, and the label's text beside the wire's end. Where two rows of devices meet, the labels of
one row's bottom pins and the next row's top pins never share a point (two labels at one point
would join their nets).
