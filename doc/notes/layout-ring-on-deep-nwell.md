# High-side PMOS rings sat on the tap line of a deep n-well

The high-side PMOS were first placed so that their n-wells overlapped the n-well ring of the isolated p-wells by 0.2 um. That put their guard-ring contacts on the ring's own tap line and failed licon.1, licon.2 and difftap.3. Their rings now stand 0.9 um outside the deep n-well, as in the shifter, which still merges the n-wells on WELL.
