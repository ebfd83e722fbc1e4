# Sampler bench stopped on a time step too small

Many runs of the sampler bench stopped at about 76 ps with a time step too small, before any edge had arrived. The operating point had put the sign latch at its balance point with both nodes near 0.35 V, and the transient then had to resolve it. Setting the latch with a nodeset did not help, since the operating point went back to the balance point once the nodeset was released.

The bench now starts the latch with an initial condition (q low, qb high). Later runs still failed on the first REF edge with the default tolerances. With the default charge tolerance of 10 fC, which is larger than the whole charge of these nodes, the step control accepted steps that Newton could not then solve. The bench sets `chgtol=1e-17` and `reltol=1e-4`, and with both every run of the bench completes at tt, ss and ff. A deck that instantiates the sampler elsewhere needs the same initial condition on its latch.
