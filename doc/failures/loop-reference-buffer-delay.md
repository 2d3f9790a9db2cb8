# Applied phase error larger than intended

The transistor run placed the REF source's edge 20 ps after the FDIV edge it had found, but the error read at the PFD inputs was -125 ps. REFCK follows REF through refbuf, which adds about 80 ps at typical, and the source's 50 ps ramp adds half of its length. The settling run had the same offset, which took its applied error from 200 ps to about 305 ps, past the 250 ps that the loop's start allows. Bench loop now measures the REF to REFCK delay in a short refbuf run at the corner (106.3 ps at tt_1v20_25c, including the half ramp) and takes it off the source's delay, so the error at the PFD inputs is the one intended.
