# Comparator bench time step and bracket

The StrongARM regenerates within about 0.3 ns at ff, and the kit buffer's clock edge is faster than that. With a maximum time step of 0.2 ns the comparator bench at ff, -40 C returned the wrong decision at +40 mV, so the bracket check failed. The transients now run with a 20 ps maximum step, which gives the same trip point as 10 ps on the samples that were compared.

Without mismatch the first trial at exactly 0 V left the latch metastable at ss, so the search stopped with no decision. The bracket is now -40 to +41 mV, so no trial lands on 0 V.

In the ngspice control block, a vector made with `let` after a transient belongs to that transient's plot and disappears with it. Every value that must outlive a trial is made before the first transient.
