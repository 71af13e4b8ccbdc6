# Small shifter variant did not set with S at ground

Once the latch NMOS had been strengthened to 0.42/2, the lin = 6 mirror only just matched it and x stalled near 3 V. The latch NMOS are now 0.42/3 and 0.42/4.
