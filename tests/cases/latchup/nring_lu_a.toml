# The cell of a random draw of primitives (seed 20261221) that signoff's drc failed on LU.a:
#   fail nring_76p535x41p01_w0p66/LU.a: KLayout: 1 of 'Max. space from any portion of P+Activ inside
#   NWell to an nSD-NWell tie = 20.00' at (38.27, 20.505)
# before the rings placed inner ties. The PMOS sits at the centre of the box, 20.505 um from the ring.
name = "nring_76p535x41p01_w0p66"
call = "ring_test"
width = 76.535
height = 41.01
ring_width = 0.66
well = "n"
