# The comparator bench's rdy count read -1.8e-15

Seen: at the crossing fs, 1.08 V, -40 C, row comp_one_rdy_a_strobe (rdy edges minus strobes, exactly
0) read -1.776e-15 and was missed.
Cause: the bench counted rising edges as the mean of a 0/1 vector times its length, which is not an
integer in floating point.
Fix: the count is rounded to the nearest integer before the strobes are taken off.
