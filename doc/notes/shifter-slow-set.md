# Shifter set edge came at the end of the pulse

With the output taken from x and xb pulled down by a 0.42/6 NMOS, the gate moved 3.3 ns after the set pulse began, at the very end of the pulse. Stronger latch NMOS, a 1:3 mirror, and both outputs taken from xb fixed it.
