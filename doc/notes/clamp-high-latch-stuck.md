# High-side latch stuck halfway

The FLOOR-gated cascode stops the set path about 2 V above FLOOR, where short latch pull-downs held the other node low. Long pull-downs (l = 20), weaker pull-ups and a wider set path let the latch complete its flip.
