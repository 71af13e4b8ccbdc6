# Comparisons in ngspice control lines were read as redirects

The clamp bench stopped with 'ambiguous output redirect', and the first power-up runs printed wrong settle times.

Cause: in a .control block, < and > on a let or if line are shell-style redirects.

Fix: the benches use lt, gt and ge.
