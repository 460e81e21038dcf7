* rppd_min: one rppd of 0.5 x 0.5 um, PLUS at its bottom head, MINUS at its top. The cell has no
* tap: the body's bulk is the substrate under it, a net of its own (sub).
.subckt rppd_min PLUS MINUS
XR1 PLUS MINUS sub rppd w=0.5u l=0.5u b=0 m=1
.ends rppd_min
