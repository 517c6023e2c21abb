* odt60 (behavioural view): 60 ohm on-die termination from the pad to VDDQ.
* The transistor view is cells/odt60.sch (rppd, untrimmed, so it moves with the
* kit's sheet resistance: about -10 % at bcs, +10 % at wcs).
.subckt odt60 pad vddq
rodt pad vddq 60
.ends odt60
