Wide single-finger PMOS gave less current
=========================================

A PMOS of 31.8 um by 6 um with one finger conducted less than one of 24 um at the same bias, which
put a comparator threshold below the other one.

The kit's model does not scale with width beyond a single finger of about 10 um.

Every PMOS source is now drawn with fingers of about 4 um, and mirrors that must match use the same
finger width.
