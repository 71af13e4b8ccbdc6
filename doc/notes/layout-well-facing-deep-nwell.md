# The second pull-up of hold_hi_b faced the floor switch's deep n-well

The second pull-up of hold_hi_b (xfree_boost) is placed in the up path's row, over xwell_mid. Its n-well first ended 2.6 um from the deep n-well of the floor switch. The kit allows an n-well edge within 4.5 um of a deep n-well only where the n-well is the ring around it (nwell.7), so Magic flagged the edge three times. The n-well is now filled across to that ring over the row's full height. Both are on WELL, so the fill joins nothing new. A fill shorter than the well left slivers that failed nwell.2a, nwell.8 and hvi.5, so it spans the device's own n-well from top to bottom.
