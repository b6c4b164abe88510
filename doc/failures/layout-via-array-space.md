# Via arrays past 3 x 3 at the minimum space

Seen: the kit's KLayout deck reported 550 V4.b1 errors on the first drawn array.
Cause: the script's via-array helper filled every pad at the minimum via space (0.22 um); Via1 to
Via4 arrays of more than 3 rows and 3 columns need 0.29 um in one direction.
Fix: the helper keeps 0.22 um along x and uses 0.29 um between rows once an array is wider than
three vias (layout/pl_cdac.py, vias()). DRC clean.
