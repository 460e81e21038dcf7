* rhigh_min: one rhigh of 0.5 x 0.96 um, PLUS at its bottom head, MINUS at its top. The cell has
* no tap: the body's bulk is the substrate under it, a net of its own (sub).
.subckt rhigh_min PLUS MINUS
XR1 PLUS MINUS sub rhigh w=0.5u l=0.96u b=0 m=1
.ends rhigh_min
