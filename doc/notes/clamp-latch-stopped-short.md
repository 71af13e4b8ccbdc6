# High-side latch stopped short of release

With hold_hi as the comparison node, two things kept the latch from finishing. A FLOOR-gated PMOS stopped the pull on hold_hi at FLOOR plus 1.7 V (its threshold with the body on WELL), where the free-side NMOS was still on. And the FLOOR switch gate, driven from a partly fallen hold_hi, let the low side release, whose rel then cut the lower stack and with it the window's tail current before the latch had flipped.

The PMOS stop is gone: the ok cascode, gated by stack_4 one unit above FLOOR, already stops the pull near FLOOR. The low side now follows hold_hi_b, which moves only once the latch has flipped. The free-side PMOS had been made weak (l = 10) to keep its current out of FLOOR, but it then could not lift hold_hi_b against the low-side keeper through the down path; with the FLOOR switch giving positive feedback it is back to l = 1.
