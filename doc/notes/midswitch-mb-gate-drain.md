# MB saw 5.56 V gate to drain at fast

S ran 0.8 V above OUT on the down-to-mid edge. The VMID-gated tie was widened from 36 to 54 um, which gives 5.47 V.
