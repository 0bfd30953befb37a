# Ring: a cascode referred to vring gave a second operating point

To match the reference branch's drain to the copies', its cascode gate was taken from a diode hung from vring, so that the branch's drain sat at vring. That closes a positive loop: a higher vring raises the cascode gate, starves the reference branch, and the reference loop answers with more gate drive on every copy, which raises vring further. At ff, -40 C and 1.71 V the transient settled with vring at 1.63 V and 2.3 mA in the ring, and the DC operating point of the same deck converged to a state with the reference off.

No bias in the ring is now referred to vring. The reference branches have no cascode, and the copies' supply rejection comes from their headroom (see the note on supply pushing through the current mirror).
